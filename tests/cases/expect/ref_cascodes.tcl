# cascodes of M3 A, M5 B, M7 C, M10 D, M11 E and the bias diode MCB F
group A 7
group B 7
group C 16
group D 14
group E 16
group F 1
dummies 1
ring nwell B
