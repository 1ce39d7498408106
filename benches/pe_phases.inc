* pixel 1 phases through kit buffers; needs nodes vdd and 0 and the parameter vdd

.param phase_tick=50n phase_start=200n phase_edge=1n
.func tk(n) {phase_start+n*phase_tick}

* falls at tick a, rises at tick b
.subckt phase_low OUT VPWR a=0 b=1
vsrc in 0 pwl(0 {vdd} {tk(a)} {vdd} {tk(a)+phase_edge} 0 {tk(b)} 0 {tk(b)+phase_edge} {vdd})
xbuf in 0 0 VPWR VPWR OUT sky130_fd_sc_hd__buf_2
.ends phase_low

* rises at tick a, falls at tick b
.subckt phase_high OUT VPWR a=0 b=1
vsrc in 0 pwl(0 0 {tk(a)} 0 {tk(a)+phase_edge} {vdd} {tk(b)} {vdd} {tk(b)+phase_edge} 0)
xbuf in 0 0 VPWR VPWR OUT sky130_fd_sc_hd__buf_2
.ends phase_high

* high over ticks a..b and again over c..d
.subckt phase_twice OUT VPWR a=0 b=1 c=2 d=3
vsrc in 0 pwl(0 0 {tk(a)} 0 {tk(a)+phase_edge} {vdd} {tk(b)} {vdd} {tk(b)+phase_edge} 0
+ {tk(c)} 0 {tk(c)+phase_edge} {vdd} {tk(d)} {vdd} {tk(d)+phase_edge} 0)
xbuf in 0 0 VPWR VPWR OUT sky130_fd_sc_hd__buf_2
.ends phase_twice

.subckt phase_level OUT VPWR level=0
vsrc in 0 {level}
xbuf in 0 0 VPWR VPWR OUT sky130_fd_sc_hd__buf_2
.ends phase_level

xrstn1 rstn1 vdd phase_low a=0 b=10
xseln1 seln1 vdd phase_low a=0 b=95
xacq acq vdd phase_high a=0 b=95
xaz az vdd phase_high a=0 b=12
xref ref vdd phase_high a=0 b=13
xwr1 wr1 vdd phase_twice a=0 b=94 c=96 d=107
xena ena vdd phase_high a=0 b=107
xrd rd vdd phase_high a=96 b=106
xcrst crst vdd phase_high a=96 b=105
xconv conv vdd phase_high a=107 b=366
xenk enk vdd phase_high a=96 b=366
xcomp comp vdd phase_high a=108 b=366

* pixels 2 to 4 held in reset and deselected
xrstn2 rstn2 vdd phase_level level=0
xrstn3 rstn3 vdd phase_level level=0
xrstn4 rstn4 vdd phase_level level=0
xseln2 seln2 vdd phase_level level={vdd}
xseln3 seln3 vdd phase_level level={vdd}
xseln4 seln4 vdd phase_level level={vdd}
xwr2 wr2 vdd phase_level level=0
xwr3 wr3 vdd phase_level level=0
xwr4 wr4 vdd phase_level level=0
