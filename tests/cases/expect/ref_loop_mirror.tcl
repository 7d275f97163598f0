# M6 A (D6), M7 B (D7), M10 C (D10)
group A 4
group B 8
group C 7
dummies 1
ring nwell B
