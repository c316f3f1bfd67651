.subckt jab_leaf a b
R1 a b 2k
.ends jab_leaf
.subckt jab_upper a b
X1 a b jab_leaf
.ends jab_upper
