* a cell of the made-up kit's devices, one of them on two lines, and a subcircuit of its own
.subckt trim_cell A Y VGND VPWR
X1 Y A VGND VGND
+ fet_used l=0.5 w=1
Xlocal Y A VPWR local_part
.ends
.subckt local_part p q r
.ends
