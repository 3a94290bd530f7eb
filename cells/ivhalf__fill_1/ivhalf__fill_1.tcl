source tech/template.tcl

ivh::begin ivhalf__fill_1 1
ivh::ports {VGND VNB VPB VPWR}
ivh::wells
ivh::bands
ivh::rails

ivh::finish build/mag "CORE SPACER"
quit -noprompt
