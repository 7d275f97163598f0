# the user's mirror: ABCCBA with -ratio {1 1 2}
group A 2
group B 2
group C 4
dummies 1
ring nwell B
