.include gates.sp

* replica cell, storage tied to 0
* The pull-down's gate sits at vdd, so q is held low from power-up and the cell reads 0
* whenever its access gate is raised.
.subckt replica_cell rbl gate vdd vss
xpd q vdd vss vss sg13_lv_nmos w=0.40u l=0.13u $ bit cell pull-down
xa rbl gate q vss sg13_lv_nmos w=0.20u l=0.13u $ bit cell access device
.ends replica_cell

.subckt replica_column rwl rpre_n rcnt0 rcnt1 rbl rbl_done vdd vss

* cell select, static
* Cells that do not follow rwl keep their access gates low. Tying their storage high instead
* lets their access devices pull rbl up once it falls a threshold below vdd, which stopped
* the detector at ff.
xnb rcnt0 rcnt1 selbn vdd vss nor2 wn=0.3u wp=0.6u $ static, minimum practical
xib selbn selb vdd vss inv wn=0.3u wp=0.6u $ static, minimum practical
xic1 rcnt1 selcn vdd vss inv wn=0.3u wp=0.6u $ static, minimum practical
xic2 selcn selc vdd vss inv wn=0.3u wp=0.6u $ static, minimum practical
xnd rcnt0 rcnt1 seldn vdd vss nand2 wn=0.3u wp=0.3u $ static, minimum practical
xid seldn seld vdd vss inv wn=0.3u wp=0.6u $ static, minimum practical

* word lines of the selectable pairs, one gate behind rwl
xgb rwl selb gbn vdd vss nand2 wn=0.6u wp=0.6u
xgbd gbn gb vdd vss inv wn=0.5u wp=1.0u $ two access gates
xgc rwl selc gcn vdd vss nand2 wn=0.6u wp=0.6u
xgcd gcn gc vdd vss inv wn=0.5u wp=1.0u $ two access gates
xgd rwl seld gdn vdd vss nand2 wn=0.6u wp=0.6u
xgdd gdn gd vdd vss inv wn=0.5u wp=1.0u $ two access gates

* cells 0 and 1 always follow rwl, 2 to 7 by count, 8 to 15 never
xr0 rbl rwl vdd vss replica_cell
xr1 rbl rwl vdd vss replica_cell
xr2 rbl gb vdd vss replica_cell
xr3 rbl gb vdd vss replica_cell
xr4 rbl gc vdd vss replica_cell
xr5 rbl gc vdd vss replica_cell
xr6 rbl gd vdd vss replica_cell
xr7 rbl gd vdd vss replica_cell
xr8 rbl vss vdd vss replica_cell
xr9 rbl vss vdd vss replica_cell
xr10 rbl vss vdd vss replica_cell
xr11 rbl vss vdd vss replica_cell
xr12 rbl vss vdd vss replica_cell
xr13 rbl vss vdd vss replica_cell
xr14 rbl vss vdd vss replica_cell
xr15 rbl vss vdd vss replica_cell

* bitline load of a data column
xpre rbl rpre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u $ copy of the data precharge
xmux rbl vss rmx vdd sg13_lv_pmos w=0.50u l=0.13u $ copy of the selected read mux, held on
xcc vss rmx cap_cmim w=3.6u l=3.6u $ copy of the coupling capacitor, bottom plate on the mux side
xwrbl rbl vss cparasitic c=5.12f

* replica word line: the access gates it lacks against a data word line, plus its wire
xwrwl rwl vss cparasitic c=17f

* detector, the later stages skewed towards the rising rbl_done edge
xdet rbl det vdd vss inv wn=2.4u wp=0.6u $ trips near 0.35 vdd, which sets the pre-amplification window
xbuf1 det detb vdd vss inv wn=2.0u wp=0.3u $ low trip point
xbuf2 detb rbl_done vdd vss inv wn=0.6u wp=4.0u $ high trip point, 18 fF of done latch and fast-path gates
.ends replica_column
