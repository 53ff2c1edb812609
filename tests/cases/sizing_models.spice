* stand-in model library for the sizing study's tests: level 1 devices under the kit's names
.lib tt
.param kp_n=200u kp_p=70u vt_n=0.5 vt_p=-0.5 mismatch=0
.lib sky130.lib.spice devices
.endl tt

.lib ss
.param kp_n=170u kp_p=60u vt_n=0.55 vt_p=-0.55 mismatch=0
.lib sky130.lib.spice devices
.endl ss

.lib ff
.param kp_n=230u kp_p=80u vt_n=0.45 vt_p=-0.45 mismatch=0
.lib sky130.lib.spice devices
.endl ff

.lib sf
.param kp_n=170u kp_p=80u vt_n=0.55 vt_p=-0.45 mismatch=0
.lib sky130.lib.spice devices
.endl sf

.lib fs
.param kp_n=230u kp_p=60u vt_n=0.45 vt_p=-0.55 mismatch=0
.lib sky130.lib.spice devices
.endl fs

.lib tt_mm
.param kp_n=200u kp_p=70u vt_n=0.5 vt_p=-0.5 mismatch=1
.lib sky130.lib.spice devices
.endl tt_mm

.lib ss_mm
.param kp_n=170u kp_p=60u vt_n=0.55 vt_p=-0.55 mismatch=1
.lib sky130.lib.spice devices
.endl ss_mm

.lib ff_mm
.param kp_n=230u kp_p=80u vt_n=0.45 vt_p=-0.45 mismatch=1
.lib sky130.lib.spice devices
.endl ff_mm

.lib sf_mm
.param kp_n=170u kp_p=80u vt_n=0.55 vt_p=-0.45 mismatch=1
.lib sky130.lib.spice devices
.endl sf_mm

.lib fs_mm
.param kp_n=230u kp_p=60u vt_n=0.45 vt_p=-0.55 mismatch=1
.lib sky130.lib.spice devices
.endl fs_mm

* Every device draws its own threshold shift of 4 mV um over the root of its area where mismatch is on.
* A source and drain resistance of 100 ohm um bends the linear region, so that its transconductance peaks.
.lib devices
.option scale=1.0u
.subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.param shift = {mismatch * agauss(0, 1, 1) * 0.004 / sqrt(l * w)}
m0 d g s b standin_n l={l} w={w}
.model standin_n nmos level=1 kp={kp_n} vto={vt_n + shift} lambda=0.2 tnom=25 tox=4n cgso=0.3n cgdo=0.3n rs={100 / w} rd={100 / w}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.param shift = {mismatch * agauss(0, 1, 1) * 0.004 / sqrt(l * w)}
m0 d g s b standin_p l={l} w={w}
.model standin_p pmos level=1 kp={kp_p} vto={vt_p - shift} lambda=0.2 tnom=25 tox=4n cgso=0.3n cgdo=0.3n rs={100 / w} rd={100 / w}
.ends
.endl devices
