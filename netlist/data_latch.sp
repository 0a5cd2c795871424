.include gates.sp

.subckt data_latch sa_out sa_outb dlat q vdd vss mm=1

* clocked differential stage
* At sa_en both amplifier outputs can sit above a gate's trip point (1.07 and 0.74 V at ss), so
* the stage compares them with each other. It is reset while dlat is low.
xt tail dlat vss vss sg13_lv_nmos w=1.5u l=0.13u mm_ok={mm} $ decides in about 0.2 ns at ss once dlat is up
xi1 set_mid sa_out tail vss sg13_lv_nmos w=1.0u l=0.26u mm_ok={mm} $ twice minimum L, its offset reaches the bitline divided by the pre-gain
xi2 rst_mid sa_outb tail vss sg13_lv_nmos w=1.0u l=0.26u mm_ok={mm} $ twice minimum L, its offset reaches the bitline divided by the pre-gain
xn1 set_n rst_n set_mid vss sg13_lv_nmos w=0.8u l=0.13u mm_ok={mm} $ cross-coupled pull-down
xn2 rst_n set_n rst_mid vss sg13_lv_nmos w=0.8u l=0.13u mm_ok={mm} $ cross-coupled pull-down
xp1 set_n rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok={mm} $ cross-coupled pull-up, holds the high side
xp2 rst_n set_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok={mm} $ cross-coupled pull-up, holds the high side
xr1 set_n dlat vdd vdd sg13_lv_pmos w=0.4u l=0.13u mm_ok={mm} $ reset while dlat is low
xr2 rst_n dlat vdd vdd sg13_lv_pmos w=0.4u l=0.13u mm_ok={mm} $ reset while dlat is low
xr3 set_mid dlat vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm} $ resets the inner node, no memory of the last read
xr4 rst_mid dlat vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm} $ resets the inner node, no memory of the last read

* set-reset latch; q is the set side itself, so a read of 1 reaches q one gate after set_n
xq set_n qb_int q vdd vss data_latch_nand wna=1.2u wnb=1.2u wpa=1.0u wpb=0.6u mm={mm} $ 10 fF of wire and a flip-flop pin
xqb rst_n q qb_int vdd vss data_latch_nand wna=0.8u wnb=0.8u wpa=0.6u wpb=0.4u mm={mm} $ drives the q nand only

* wire loads
xwset set_n vss cparasitic c=2f
xwrst rst_n vss cparasitic c=2f
xwsm set_mid vss cparasitic c=1f
xwrm rst_mid vss cparasitic c=1f
xwtail tail vss cparasitic c=1f
xwqb qb_int vss cparasitic c=2f
.ends data_latch

* nand2 with its own widths for each input; a is the input next to the output
.subckt data_latch_nand a b y vdd vss wna=0.8u wnb=0.8u wpa=0.6u wpb=0.6u mm=1
xna y a n1 vss sg13_lv_nmos w={wna} l=0.13u mm_ok={mm}
xnb n1 b vss vss sg13_lv_nmos w={wnb} l=0.13u mm_ok={mm}
xpa y a vdd vdd sg13_lv_pmos w={wpa} l=0.13u mm_ok={mm}
xpb y b vdd vdd sg13_lv_pmos w={wpb} l=0.13u mm_ok={mm}
.ends data_latch_nand
