* Stand-in for the resistor array with set unit values, for the resarray bench tests
* R3 unit number oddunit, counted from R3_N, is oddohm above unit3.
.subckt resarray_res_xhigh_po_0p35_l10_R1x8_R2x8_R3x8_R3t8 R1_P R1_N R2_P R2_N R3_N
+ R3_T1 R3_T2 R3_T3 R3_T4 R3_T5 R3_T6 R3_T7 R3_T8 B
* R1
ra1 r1_n a1 {unit1}
ra2 a1 a2 {unit1}
ra3 a2 a3 {unit1}
ra4 a3 a4 {unit1}
ra5 a4 a5 {unit1}
ra6 a5 a6 {unit1}
ra7 a6 a7 {unit1}
ra8 a7 r1_p {unit1}

* R2
rb1 r2_n b1 {unit2}
rb2 b1 b2 {unit2}
rb3 b2 b3 {unit2}
rb4 b3 b4 {unit2}
rb5 b4 b5 {unit2}
rb6 b5 b6 {unit2}
rb7 b6 b7 {unit2}
rb8 b7 r2_p {unit2}

* R3 with its taps
rc1 r3_n r3_t1 {unit3 + (oddunit == 1) * oddohm}
rc2 r3_t1 r3_t2 {unit3 + (oddunit == 2) * oddohm}
rc3 r3_t2 r3_t3 {unit3 + (oddunit == 3) * oddohm}
rc4 r3_t3 r3_t4 {unit3 + (oddunit == 4) * oddohm}
rc5 r3_t4 r3_t5 {unit3 + (oddunit == 5) * oddohm}
rc6 r3_t5 r3_t6 {unit3 + (oddunit == 6) * oddohm}
rc7 r3_t6 r3_t7 {unit3 + (oddunit == 7) * oddohm}
rc8 r3_t7 r3_t8 {unit3 + (oddunit == 8) * oddohm}
.ends
