* toy deck for the deck builder
.include tests/cases/model/deck_toy_inc.spice
X1 a 0 jab_leaf
.control
set groups = ( 0 1 2 3 )
.endc
.end
