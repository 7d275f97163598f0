group A 2
group B 2
dummies 1
ring nwell B
