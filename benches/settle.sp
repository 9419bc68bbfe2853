* PLL settling from VCEN, transistor PFD, pump, filter and bias around the phase-domain VCO
* ----------------------------------------------------------------------------
* settle.sp    phase error of the loop settling from VCEN
* ----------------------------------------------------------------------------
* VCTRL and the filter start at VCEN and the first FB edge comes 1 ns after
* the first reference edge. The loop bench sets the lock point and the fit of
* the tuning curve at the far window edge, and the stop from the sampled
* model's lock time. The defaults are those of tt.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/pll_bias.spice
.include ../build/pll_pfd.spice
.include ../build/pll_cp.spice
.include ../build/pll_lpf.spice
.include ../spice/pll_phase_vco.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ============================================================================
* Parameters
* ============================================================================

.param vdd     = 1.8
.param vcen    = 0.878749
.param v_lock  = 0.964972
.param kvco    = 1.830527e8
.param kvco2   = -1.354247e8
.param c_vctrl = 4.0532e-13
.param trim    = 16
.param stop    = 3.25u
.param step    = 100p

.param f_ref   = 125e6
.param ratio   = 32
.param lead    = 1n
.param first   = 2n
.param edge    = 100p

* PH is the FB phase less f_ref * time, in FB cycles.
.param phase0  = {1 - (f_ref * (first + lead) - floor(f_ref * (first + lead)))}

* ============================================================================
* Reference, bias and trim
* ============================================================================

VDD     vdd    0  {vdd}
VEN     en     0  {vdd}
VREFS   refs   0  PULSE(0 {vdd} {first - 50p} 100p 100p {0.5 / f_ref - 100p} {1 / f_ref})
RREF    refs   ref  50
CREF    ref    0  20f
VPRE    vpre   0  {vcen}

VT0     t0     0  {vdd * (floor(trim / 1)  - 2 * floor(trim / 2))}
VT1     t1     0  {vdd * (floor(trim / 2)  - 2 * floor(trim / 4))}
VT2     t2     0  {vdd * (floor(trim / 4)  - 2 * floor(trim / 8))}
VT3     t3     0  {vdd * (floor(trim / 8)  - 2 * floor(trim / 16))}
VT4     t4     0  {vdd * (floor(trim / 16) - 2 * floor(trim / 32))}
VRLO    rlo    0  {vdd * (floor(trim / 32) - 2 * floor(trim / 64))}
VRHI    rhi    0  {vdd * (floor(trim / 64) - 2 * floor(trim / 128))}

* ============================================================================
* Loop
* ============================================================================

xbias   vdd 0 en ibcp ibvco ibdiv ibbuf ibwin ibaux rlo rhi en pll_bias
xpfd    vdd 0 ref fb up upb dn dnb                 pll_pfd
xcp     vdd 0 up upb dn dnb ibcp t0 t1 t2 t3 t4 0 vpre vctrl  pll_cp
xlpf    vctrl 0                                    pll_lpf
xphase  vctrl fb vdd 0 pll_phase_vco f_lock={ratio * f_ref} v_lock={v_lock} kvco={kvco}
+ kvco2={kvco2} ratio={ratio} f_ref={f_ref} c_vctrl={c_vctrl} edge={edge}

* Bias loads, diodes as at each consumer
XLVCO   ibvco  ibvco  0 0  sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XLDIV   ibdiv  ibdiv  0 0  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XLBUF   ibbuf  ibbuf  0 0  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XLWIN   ibwin  ibwin  0 0  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLAUX   ibaux  ibaux  0 0  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ============================================================================
* Run
* ============================================================================

* The filter's inner nodes are those of pll_lpf, and the loop bench checks
* them against the netlist before each run.
.ic v(vctrl)={vcen} v(xlpf.RZ1)={vcen} v(xlpf.RZ2)={vcen} v(xlpf.RZ3)={vcen} v(xlpf.RZ4)={vcen}
+ v(xlpf.RZ5)={vcen} v(xlpf.RZ6)={vcen} v(xlpf.RZ7)={vcen} v(xlpf.RZ8)={vcen} v(xlpf.RZ9)={vcen}
+ v(xlpf.ZERO)={vcen} v(xphase.ph)={phase0}

* ngspice's default trtol of 7 let the step grow over the PFD's pulses.
.option trtol=1
.tran {step / 2} {stop} 0 {step}

.control
set num_threads=1
* Every node of a run at a few ps a step takes several GB, so only the table's nodes are kept.
save v(ref) v(fb) v(vctrl)
run
wrdata settle.txt v(ref) v(fb) v(vctrl)
.endc
.end
