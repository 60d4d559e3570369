.subckt lenmux vcc vee in out
xleaf_a vcc vee in mid lenmux_leaf
xleaf_b vcc vee mid
+ out lenmux_leaf
.ends lenmux
