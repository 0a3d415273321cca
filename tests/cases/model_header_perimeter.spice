* tt, kit with perimeter capacitance
.param MC_MM_SWITCH=0
.include model_kit_perimeter.spice
