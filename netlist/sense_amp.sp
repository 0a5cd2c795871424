* total gate area, sum of W*L over the 14 devices: 1.612 um2

.subckt sense_inv in out vdd vss mm=1
xn out in vss vss sg13_lv_nmos w=0.8u l=0.26u mm_ok={mm} $ 18 uA at trip at tt, twice minimum L for matching
xp out in vdd vdd sg13_lv_pmos w=1.6u l=0.26u mm_ok={mm} $ twice the nmos puts the trip near mid-supply
.ends sense_inv

* main switch with its half-size dummy on the stored (input) side
.subckt az_switch in out az azb vss mm=1
xs in az out vss sg13_lv_nmos w=0.40u l=0.13u mm_ok={mm} $ under 10 kOhm at trip with a boosted gate at ss -40 C
xd in azb in vss sg13_lv_nmos w=0.20u l=0.13u mm_ok={mm} $ half size, takes back the channel charge of xs
.ends az_switch

.subckt iso_switch a b g vss mm=1
xs a g b vss sg13_lv_nmos w=0.40u l=0.13u mm_ok={mm} $ small, its channel charge lands on the floating input when iso falls
.ends iso_switch

.subckt cross_switch a b g vss mm=1
xs a g b vss sg13_lv_nmos w=0.40u l=0.13u mm_ok={mm} $ same as the isolation switch, so turning on takes back its charge
.ends cross_switch

* mm_* carry the kit's per-instance mismatch switch (mm_ok) to each device group; all are
* on by default, and the offset split bench turns them off group by group
.subckt sense_amp bl_mx blb_mx az azb iso sa_en sa_out sa_outb vdd vss
+ mm_inv=1 mm_az=1 mm_iso=1 mm_cc=1 mm_cap=1

* coupling capacitors, top plate on the amplifier side
xc1 top1 bl_mx cap_cmim w=3.6u l=3.6u mm_ok={mm_cap} $ about 20 fF, matches the replica's dummy
xc2 top2 blb_mx cap_cmim w=3.6u l=3.6u mm_ok={mm_cap} $ about 20 fF, matches the replica's dummy

* isolation
xiso1 top1 in1 iso vss iso_switch mm={mm_iso}
xiso2 top2 in2 iso vss iso_switch mm={mm_iso}

* inverter pair
xinv1 in1 sa_outb vdd vss sense_inv mm={mm_inv}
xinv2 in2 sa_out vdd vss sense_inv mm={mm_inv}

* auto-zero
xaz1 in1 sa_outb az azb vss az_switch mm={mm_az}
xaz2 in2 sa_out az azb vss az_switch mm={mm_az}

* cross-coupling
xcc1 sa_outb in2 sa_en vss cross_switch mm={mm_cc}
xcc2 sa_out in1 sa_en vss cross_switch mm={mm_cc}

* local wiring
xwt1 top1 vss cparasitic c=0.4f
xwt2 top2 vss cparasitic c=0.4f
xwi1 in1 vss cparasitic c=0.6f
xwi2 in2 vss cparasitic c=0.6f
xwo1 sa_outb vss cparasitic c=0.6f
xwo2 sa_out vss cparasitic c=0.6f
.ends sense_amp
