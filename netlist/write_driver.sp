.subckt write_driver d wr_en wbl wblb vdd vss mm=1

* data complement
xdn db d vss vss sg13_lv_nmos w=0.30u l=0.13u mm_ok={mm} $ drives two gates only
xdp db d vdd vdd sg13_lv_pmos w=0.60u l=0.13u mm_ok={mm} $ drives two gates only

* writing 1 pulls wblb, writing 0 pulls wbl
xe1 wblb wr_en n1 vss sg13_lv_nmos w=1.0u l=0.13u mm_ok={mm} $ discharges a 20 fF bitline through the select device in well under 1 ns
xd1 n1 d vss vss sg13_lv_nmos w=1.0u l=0.13u mm_ok={mm} $ same as the enable device
xe0 wbl wr_en n0 vss sg13_lv_nmos w=1.0u l=0.13u mm_ok={mm} $ discharges a 20 fF bitline through the select device in well under 1 ns
xd0 n0 db vss vss sg13_lv_nmos w=1.0u l=0.13u mm_ok={mm} $ same as the enable device
.ends write_driver
