.include gates.sp

.subckt data_latch sa_out sa_outb dlat q vdd vss mm=1

* Both input gates sit in the same state until dlat rises, whatever q holds, so the
* kick they give the amplifier outputs at dlat is common mode and carries no memory
* of the previous read. With dlat low the nmos stacks are off, so the amplifier's
* outputs at trip draw no current here.
xset sa_out dlat set_n vdd vss nand2 wn=0.3u wp=0.3u mm={mm} $ small, equal load on both amplifier outputs
xrst sa_outb dlat rst_n vdd vss nand2 wn=0.3u wp=0.3u mm={mm} $ small, equal load on both amplifier outputs

* set-reset latch
xq set_n qb_int q_int vdd vss nand2 wn=0.4u wp=0.4u mm={mm} $ drives the other nand and the output inverter
xqb rst_n q_int qb_int vdd vss nand2 wn=0.4u wp=0.4u mm={mm} $ drives the other nand and the output inverter

* output driver
xdrv qb_int q vdd vss inv wn=0.5u wp=1.0u mm={mm} $ 10 fF of wire and a flip-flop pin
.ends data_latch
