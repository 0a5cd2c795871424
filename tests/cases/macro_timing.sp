macro timing, a stand-in for the replica_timing run with known edges, run by the tests
.subckt part ref
vwlreq wl_req ref pwl(0 0 26n 0 26.05n 1.2)
vaz az ref pwl(0 1.5 26.5n 1.5 26.55n 0)
vwlen wl_en ref pwl(0 0 27n 0 27.05n 1.2)
vwl wl0 ref pwl(0 0 27.2n 0 27.25n 1.2)
vrwl rwl ref pwl(0 0 27.2n 0 27.25n 1.2)
vdone rbl_done ref pwl(0 0 27.6n 0 27.65n 1.2)
viso iso ref pwl(0 1.5 28.2n 1.5 28.25n 0)
vsaen sa_en ref pwl(0 0 27.9n 0 27.95n 1.5)
vbl xslice0.bl_mx ref 1.2
vblb xslice0.blb_mx ref 1.2
.ends
xdut 0 part
vclk clk 0 pwl(0 0 25n 0 25.1n 1.2)
vq q0 0 pwl(0 0 28.4n 0 28.5n 1.2)
.control
tran 10p 35n
write timing.raw v(clk) v(xdut.wl_req) v(xdut.az) v(xdut.wl_en) v(xdut.wl0) v(xdut.rwl) v(xdut.rbl_done)
+ v(xdut.iso) v(xdut.sa_en) v(q0) v(xdut.xslice0.bl_mx) v(xdut.xslice0.blb_mx)
.endc
.end
