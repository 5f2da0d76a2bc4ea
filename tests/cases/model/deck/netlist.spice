* The cells of bench model
* core, extracted
.subckt core A B
X0 A B B B sg13_lv_nmos w=1u l=0.13u
+ pre_layout=0
.ends core
