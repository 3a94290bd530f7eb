# characterisation: Liberty and Verilog views
