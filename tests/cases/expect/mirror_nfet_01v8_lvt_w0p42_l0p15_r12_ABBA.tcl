# ABBA with -ratio {1 2}: A B B B B A
group A 2
group B 4
dummies 2
ring pwell B
