* corner parameters
.param sw_vth_tt = {0.01*corner_factor}
