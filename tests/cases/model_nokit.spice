* nokit: resistors only
.param sheet = 48.2
.subckt nokit_res a b l=1
r1 a b {sheet*l}
.ends nokit_res
