* a header whose kit has no MIM capacitor
.param corner_factor=1
.include model_nokit.spice
