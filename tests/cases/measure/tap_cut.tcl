# tap_1 with some contact layers erased; CUT_LAYERS and CUT_GDS come from the environment
load build/mag/ivhalf__tap_1
select top cell
foreach layer $::env(CUT_LAYERS) {
    erase $layer
}
gds write $::env(CUT_GDS)
quit -noprompt
