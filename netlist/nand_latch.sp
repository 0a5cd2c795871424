.include gates.sp

.subckt nand_latch sa_out sa_outb dlat q vdd vss mm=1

* Data latch of the conventional slice. The latch's outputs reach the rails, and a static
* gate on each follows the latch until it has resolved, so the offset measured at q is the
* latch's own. A clocked stage opened with sa_en would take the decision from the latch's
* first few tens of picoseconds instead, which hides the mismatch of its cross-coupled pair.
* Both input gates sit in the same state until dlat rises, whatever q holds, so the kick
* they give the latch outputs at dlat is common mode and carries no memory of the last read.
xset sa_out dlat set_n vdd vss nand2 wn=0.3u wp=0.3u mm={mm} $ small, equal load on both latch outputs
xrst sa_outb dlat rst_n vdd vss nand2 wn=0.3u wp=0.3u mm={mm} $ small, equal load on both latch outputs

* set-reset latch
xq set_n qb_int q_int vdd vss nand2 wn=0.4u wp=0.4u mm={mm} $ drives the other nand and the output inverter
xqb rst_n q_int qb_int vdd vss nand2 wn=0.4u wp=0.4u mm={mm} $ drives the other nand and the output inverter

* output driver
xdrv qb_int q vdd vss inv wn=0.5u wp=1.0u mm={mm} $ 10 fF of wire and a flip-flop pin
.ends nand_latch
