slice waves, a stand-in for the slice_read run with known edges, run by the tests
.subckt part ref
vbl bl_mx ref 1.2
vblb blb_mx ref pwl(0 1.2 16n 1.2 17n 0.7)
vout sa_out ref pwl(0 0.5 16.5n 0.5 16.6n 1.2)
voutb sa_outb ref pwl(0 0.5 16.5n 0.5 16.6n 0)
.ends
xs 0 part
vsaen sa_en 0 pwl(0 0 16.4n 0 16.5n 1.47)
vq q 0 pwl(0 0 17n 0 17.1n 1.2)
.control
tran 10p 25n
write slice_read.raw v(xs.bl_mx) v(xs.blb_mx) v(xs.sa_out) v(xs.sa_outb) v(sa_en) v(q)
.endc
.end
