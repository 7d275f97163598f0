# M1 A (D1), M3 B (D3), M5 C (D5), M11 D (D11), with a dummy in the middle of the row
group A 5
group B 5
group C 5
group D 9
dummies 1
ring nwell B
