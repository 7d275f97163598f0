* Stand-in for the resistor array with R3 shorted from R3_T8 to R3_N, for the resarray bench tests
* R1 and R2 read 80 kohm. Every R3 tap sits at R3_N, so R3 reads 0 ohm.
.subckt resarray_res_xhigh_po_0p35_l10_R1x8_R2x8_R3x8_R3t8 R1_P R1_N R2_P R2_N R3_N
+ R3_T1 R3_T2 R3_T3 R3_T4 R3_T5 R3_T6 R3_T7 R3_T8 B
ra r1_n r1_p 80k
rb r2_n r2_p 80k

* R3 and the short across it
rc1 r3_n r3_t1 10k
rc2 r3_t1 r3_t2 10k
rc3 r3_t2 r3_t3 10k
rc4 r3_t3 r3_t4 10k
rc5 r3_t4 r3_t5 10k
rc6 r3_t5 r3_t6 10k
rc7 r3_t6 r3_t7 10k
rc8 r3_t7 r3_t8 10k
vshort r3_t8 r3_n 0
.ends
