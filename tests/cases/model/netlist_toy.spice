* toy cells
.subckt jab_match rfin rf vss
Lm    rfin  n1   70n
Rm    n1    rf   26.8
.ends jab_match
.subckt jab_leaf a b
R1 a b 1k
.ends jab_leaf
