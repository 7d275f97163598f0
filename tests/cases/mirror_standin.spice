* Stand-in for the mirror cell with set output gains, for the mirror bench's own tests
.subckt mirror_pfet_01v8_w5_l3_r112_ABCCBA DA DB DC G S B
rdiode s sense 100k
vsense sense da 0
fb s db vsense {gainb}
fc s dc vsense {2 * gainc}
rgate g da 1
.ends
