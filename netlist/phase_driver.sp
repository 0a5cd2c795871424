.include gates.sp

* y = not(a1 a2 + b)
.subckt phase_aoi21 a1 a2 b y vdd vss wn=0.5u wp=1u
xna1 y a1 n1 vss sg13_lv_nmos w={wn} l=0.13u
xna2 n1 a2 vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa1 n2 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpa2 n2 a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b n2 vdd sg13_lv_pmos w={wp} l=0.13u
.ends phase_aoi21

* y = not((a1 + a2) b c), b nearest the output
.subckt phase_oai211 a1 a2 b c y vdd vss wn=1u wp=1u
xnb y b n1 vss sg13_lv_nmos w={wn} l=0.13u
xnc n1 c n2 vss sg13_lv_nmos w={wn} l=0.13u
xna1 n2 a1 vss vss sg13_lv_nmos w={wn} l=0.13u
xna2 n2 a2 vss vss sg13_lv_nmos w={wn} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpa1 n3 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpa2 y a2 n3 vdd sg13_lv_pmos w={wp} l=0.13u
.ends phase_oai211

* y = not((w + a z) b c), z nearest the output
.subckt phase_mux_gate w a z b c y vdd vss wn=1u wp=1u
xnw y w n1 vss sg13_lv_nmos w={wn} l=0.13u
xnz y z n2 vss sg13_lv_nmos w={wn} l=0.13u
xna n2 a n1 vss sg13_lv_nmos w={wn} l=0.13u
xnb n1 b n3 vss sg13_lv_nmos w={wn} l=0.13u
xnc n3 c vss vss sg13_lv_nmos w={wn} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpw y w n4 vdd sg13_lv_pmos w={wp} l=0.13u
xpa n4 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpz n4 z vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends phase_mux_gate

* y = not((a1 + a2) b c d), a1 and a2 nearest the output
.subckt phase_oai2111 a1 a2 b c d y vdd vss wn=1u wp=1u
xna1 y a1 n1 vss sg13_lv_nmos w={wn} l=0.13u
xna2 y a2 n1 vss sg13_lv_nmos w={wn} l=0.13u
xnb n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u
xnc n2 c n3 vss sg13_lv_nmos w={wn} l=0.13u
xnd n3 d vss vss sg13_lv_nmos w={wn} l=0.13u
xpa1 n4 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpa2 y a2 n4 vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpd y d vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends phase_oai2111

* y = not((a1 + a2 + a3) b), b nearest the output
.subckt phase_oai31 a1 a2 a3 b y vdd vss wn=1u wp=1u
xnb y b n1 vss sg13_lv_nmos w={wn} l=0.13u
xna1 n1 a1 vss vss sg13_lv_nmos w={wn} l=0.13u
xna2 n1 a2 vss vss sg13_lv_nmos w={wn} l=0.13u
xna3 n1 a3 vss vss sg13_lv_nmos w={wn} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpa1 n2 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpa2 n3 a2 n2 vdd sg13_lv_pmos w={wp} l=0.13u
xpa3 y a3 n3 vdd sg13_lv_pmos w={wp} l=0.13u
.ends phase_oai31

* isolation command, y = not(az_low (rbl_done + done + lat_req) + sa_en)
* The pull-up takes wl_req in place of rbl_done, which spares the replica a pmos, so y
* floats high between az falling and rbl_done in a read and a keeper on iso_cmd holds it.
.subckt phase_iso_hold az_low rbl_done wl_req done lat_req sa_en iso_cmd y vdd vss
xnr y rbl_done n1 vss sg13_lv_nmos w=1u l=0.13u $ top of the stack, rbl_done arrives last
xnd y done n1 vss sg13_lv_nmos w=0.3u l=0.13u $ holds after rbl_done falls
xnl y lat_req n1 vss sg13_lv_nmos w=0.5u l=0.13u $ idle and write
xng n1 az_low vss vss sg13_lv_nmos w=1.5u l=0.13u $ shared foot, settled long before rbl_done
xns y sa_en vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds while sa_en is high
xps n0 sa_en vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ stack on the rising edge after sa_en falls
xpg y az_low n0 vdd sg13_lv_pmos w=0.6u l=0.13u $ only restores after az rises
xpw n2 wl_req n0 vdd sg13_lv_pmos w=1.2u l=0.13u $ stack on the rising edge after sa_en falls
xpd n3 done n2 vdd sg13_lv_pmos w=1.2u l=0.13u $ stack on the rising edge after sa_en falls
xpl y lat_req n3 vdd sg13_lv_pmos w=1.2u l=0.13u $ stack on the rising edge after sa_en falls
xpk y iso_cmd vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ weak keeper, loses to the rbl_done branch
.ends phase_iso_hold

* bootstrap of one boosted line
* vb is precharged to vdd and sources the line driver's pmos. Once the line is seen high and
* its command is still on, the precharge device is turned off and the bottom plate of cboost
* is raised, so vb and the line share the step.
.subckt phase_bootstrap off line vb vdd vss cw=3u cl=3u wpre=3u wbp=1u
xlinen line_n line vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak, high trip so the line is near vdd first
xlinep line_n line vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ strong, high trip so the line is near vdd first
xbst off line_n bst vdd vss nor2 wn=0.3u wp=0.8u
xbstn bst bst_n vdd vss inv wn=0.3u wp=0.6u
xgaten gate bst_n vss vss sg13_lv_nmos w=0.6u l=0.13u $ turns the precharge device back on
xgatef vdd bst gate vss sg13_lv_nmos w=0.4u l=0.13u $ takes the channel charge of xpre from vdd, not from vb
xgatep gate bst_n vb vb sg13_lv_pmos w=0.3u l=0.13u $ lifts the precharge gate the rest of the way to vb
xpre vb gate vdd vb sg13_lv_pmos w={wpre} l=0.13u $ supplies the line charge before the boost
xbpn gate bpn vdd vss inv wn=0.3u wp=0.6u
xbp bpn bp vdd vss inv wn=0.5u wp={wbp} $ bottom plate rise sets how closely the line follows vb
xcb vb bp cap_cmim w={cw} l={cl}
.ends phase_bootstrap

* replica of one row's nand3 and word-line driver
.subckt phase_rwl_driver en rwl vdd vss
xnand en vdd vdd rwlb vdd vss nand3 wn=1.2u wp=0.6u $ as the row nand3
xdrv rwlb rwl vdd vss inv wn=0.8u wp=2.4u $ as the word-line driver
.ends phase_rwl_driver

* predecoder output load, four row nand3 inputs and 25.6 um of wire
.subckt phase_predecode_load node vdd vss
xg0 vss node vdd y0 vdd vss nand3 wn=1.2u wp=0.6u
xg1 vss node vdd y1 vdd vss nand3 wn=1.2u wp=0.6u
xg2 vss node vdd y2 vdd vss nand3 wn=1.2u wp=0.6u
xg3 vss node vdd y3 vdd vss nand3 wn=1.2u wp=0.6u
xw node vss cparasitic c=5.12f
.ends phase_predecode_load

.subckt phase_driver az_req wl_req rd_req wr_req lat_req pre_req a0 rbl_done done
+ pre_n eq_n mux0_n mux1_n az azb iso sa_en dlat wr_en wsel0 wsel1 pdec_en wl_en rwl rpre_n vdd vss

* request inputs
xhi az_req hi vdd vss inv wn=0.6u wp=1.2u
xa0n a0 a0_n vdd vss inv wn=0.3u wp=0.6u
xprn pre_req pre_req_n vdd vss inv wn=0.3u wp=0.6u

* done latch, cleared while az_req is high
xdset rbl_done wl_req done done_b vdd vss phase_aoi21 wn=0.8u wp=0.8u
xdrst az_req done_b done vdd vss nor2 wn=0.4u wp=1.2u

* far-end senses
xazl az az_low vdd vss inv wn=0.8u wp=1.2u
xsal sa_en sa_low vdd vss inv wn=0.3u wp=0.6u
xwrl wr_en wr_low vdd vss inv wn=0.3u wp=0.6u
xisl iso iso_low vdd vss inv wn=0.3u wp=0.6u

* restore after the latch, except while writing
* Precharge and the mux wait for iso seen low as well as sa_en high, because iso falls only
* once sa_en is high, and a mux opened first would lift the inputs of a latch still deciding.
xrest sa_en wr_low iso_low rest_n vdd vss nand3 wn=0.5u wp=0.5u

* equaliser and read mux, off once az is seen low in a read and at once in a write
* Their turn-off lifts both mux outputs by about 40 mV, which the auto-zero loop at ss and -40 C
* cannot take up in the last part of its phase, so it reaches the held inputs as a common-mode
* step instead.
xeqg wr_req az_low hi rest_n eq_off_n vdd vss phase_oai211 wn=1.2u wp=0.6u
xeqd eq_off_n eq_n vdd vss inv wn=0.8u wp=3u $ 23 fF of equaliser gates and wire
xm0g wr_req a0 az_low hi rest_n mux0_off_n vdd vss phase_mux_gate wn=1.2u wp=0.6u
xm0d mux0_off_n mux0_n vdd vss inv wn=0.8u wp=3u $ 24 fF of mux gates and wire
xm1g wr_req a0_n az_low hi rest_n mux1_off_n vdd vss phase_mux_gate wn=1.2u wp=0.6u
xm1d mux1_off_n mux1_n vdd vss inv wn=0.8u wp=3u $ 24 fF of mux gates and wire

* precharge, held until az is seen on
xpaz az_req az_low hold_n vdd vss nand2 wn=0.3u wp=0.3u
xpg rest_n hold_n pre_req_n pre_on vdd vss nand3 wn=0.6u wp=0.5u
xpd pre_on pre_n vdd vss inv wn=1u wp=1.5u $ 33 fF of precharge gates and wire, not timing

* auto-zero, off with its request, on once iso is seen high and sa_en low
* The pmos gate follows az_off through two inverters, so the pmos releases its channel charge
* into a line that the nmos is already pulling down, instead of lifting az and the inputs
* as auto-zero ends.
xazg az_req iso sa_low az_off vdd vss nand3 wn=1.2u wp=1u
xazd1 az_off azp_n vdd vss inv wn=0.6u wp=0.6u
xazd2 azp_n azp vdd vss inv wn=0.6u wp=2u
xazp az azp vb_az vb_az sg13_lv_pmos w=2.5u l=0.13u $ az rises early in the low phase
xazn az az_off vss vss sg13_lv_nmos w=2u l=0.13u $ az falls ahead of wl_en
xbaz az_off az vb_az vdd vss phase_bootstrap cw=2.6u cl=2.6u
xazb1 az_off azb_n vdd vss inv wn=0.3u wp=0.6u
xazb2 azb_n azb vdd vss inv wn=1u wp=2u $ follows az within a gate, 16 fF

* isolation, opened by the latch request once az is seen off, closed after sa_en falls
* The driver waits for sa_en seen high, so the cross-coupling switches close while the coupling
* capacitors still hold the inputs. The channel charge that iso leaves on the inputs then
* meets a latch that has already started from the auto-zeroed state, instead of a pair that
* amplifies it for the time sa_en takes to rise. iso stays driven while it waits, so the edge
* of iso_cmd cannot lift the boosted line.
xish az_low rbl_done wl_req done lat_req sa_en iso_cmd iso_keep vdd vss phase_iso_hold
xisc iso_keep iso_cmd vdd vss inv wn=1u wp=1.5u
xisg iso_keep sa_low iso_off vdd vss nor2 wn=0.5u wp=1.6u
xisp iso iso_off vb_iso vb_iso sg13_lv_pmos w=2.5u l=0.13u $ iso rises ahead of az in the low phase
xisn iso iso_off vss vss sg13_lv_nmos w=2.5u l=0.13u $ opens iso in about 60 ps at ss
xbiso iso_off iso vb_iso vdd vss phase_bootstrap cw=2.8u cl=2.8u

* latch enable, armed by the isolation command and held until dlat is seen low
xsaa wl_req lat_req dlat iso_cmd sa_arm_n vdd vss phase_oai31 wn=1u wp=1u
xsap sa_en sa_arm_n vb_sa vb_sa sg13_lv_pmos w=4u l=0.13u $ sa_en leads the fall of iso
xsan sa_en sa_arm_n vss vss sg13_lv_nmos w=1.5u l=0.13u $ falls after dlat, holds low in the low phase
xbsa sa_arm_n sa_en vb_sa vdd vss phase_bootstrap cw=2.8u cl=2.8u wpre=4u

* data latch, opened by a read with the latch command
* dlat rises with sa_en instead of after it. The amplifier outputs are 0.3 V or more apart by
* then, which the latch's clocked stage resolves without waiting for the pair to regenerate.
xdlg rd_req iso_cmd dlat_n vdd vss nand2 wn=0.6u wp=0.5u $ iso_cmd also arms sa_en, so its load is kept
xdld dlat_n dlat vdd vss inv wn=2u wp=4u $ eight clocked stages and wire, about 35 fF, in step with sa_en

* write
xwrg wr_req done_b wr_n vdd vss nand2 wn=0.6u wp=0.6u
xwrd wr_n wr_en vdd vss inv wn=1u wp=3u $ 34 fF of write-driver gates and wire
xws0g wr_req a0_n wsel0_n vdd vss nand2 wn=0.5u wp=0.5u
xws0d wsel0_n wsel0 vdd vss inv wn=1u wp=2u $ 25 fF of write-select gates and wire
xws1g wr_req a0 wsel1_n vdd vss nand2 wn=0.5u wp=0.5u
xws1d wsel1_n wsel1 vdd vss inv wn=1u wp=2u $ 25 fF of write-select gates and wire

* decode enable
xpe1 wl_req pdec_en_n vdd vss inv wn=0.6u wp=1.2u
xpe2 pdec_en_n pdec_en vdd vss inv wn=1.2u wp=3u $ eight predecoder enables and wire

* word-line enable once a dummy predecoder, enabled by pdec_en, has risen and the equaliser and
* the unselected mux are seen off, closed at done
xdp vdd vdd pdec_en dummy vdd vss decode_and3
xdl dummy vdd vss phase_predecode_load
xwlg mux0_n mux1_n eq_n dummy done_b wl_en_n vdd vss phase_oai2111 wn=2u wp=1u
xwld wl_en_n wl_en vdd vss inv wn=1.5u wp=5u $ 16 row nand3 inputs and wire, about 55 fF

* replica word line and precharge
xrwl wl_en rwl vdd vss phase_rwl_driver
xrpre done az_req pre_req rpre_n vdd vss nor3 wn=0.3u wp=1.2u
.ends phase_driver
