* bitcell_probe: the bitcell with Q and QB brought out
* Typed out by netlist/levels.tcl; edit that script, not this file.

.subckt bitcell_probe BL BLB WL VDD VSS Q QB
XMPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPDL Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPGL BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPDR QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPGR BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends bitcell_probe
