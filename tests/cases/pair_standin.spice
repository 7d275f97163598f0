* Stand-in for the pair cell with set threshold offsets, for the pair bench's own tests
.subckt pair_nfet_01v8_w10_l3_ABBA_BAAB DA DB GA GB S B
* each side sinks 10 uS x (VGS - 0.5 V - its offset), so VGS is 1 V plus the offset at 5 uA
vthresholda ta s {0.5 + offseta}
ga da s ga ta 10u
vthresholdb tb s {0.5 + offsetb}
gb db s gb tb 10u
rbody b s 1
.ends
