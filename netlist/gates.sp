.subckt inv a y vdd vss wn=0.5u wp=1u mm=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u mm_ok={mm}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u mm_ok={mm}
.ends inv

.subckt nand2 a b y vdd vss wn=0.7u wp=0.7u mm=1
xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u mm_ok={mm}
xnb n1 b vss vss sg13_lv_nmos w={wn} l=0.13u mm_ok={mm}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u mm_ok={mm}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u mm_ok={mm}
.ends nand2

.subckt nand3 a b c y vdd vss wn=0.9u wp=0.6u
xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u
xnb n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u
xnc n2 c vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends nand3

.subckt nor2 a b y vdd vss wn=0.5u wp=1.6u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa n1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b n1 vdd sg13_lv_pmos w={wp} l=0.13u
.ends nor2

.subckt nor3 a b c y vdd vss wn=0.5u wp=2.2u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u
xpa n1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb n2 b n1 vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c n2 vdd sg13_lv_pmos w={wp} l=0.13u
.ends nor3

* predecoder stage
* the phase driver's dummy predecoder uses this same stage, so the path that
* times wl_en matches the real predecoders gate for gate
.subckt decode_and3 a b c y vdd vss
xg a b c yb vdd vss nand3 wn=0.9u wp=0.6u
xd yb y vdd vss inv wn=0.6u wp=1.2u
.ends decode_and3
