* ============================================================================
* bench_bias.spice   Bench reference current for IBIAS
* ============================================================================
* The output device sits on VDDA, so whatever the IBIAS pin sinks is counted
* in the VDDA current, and its compliance is that of a real PMOS mirror. The
* reference branch has its own supply to keep it out of that figure.

.subckt bench_ibias out vdda
vref  nref  0 {vdd}
iref  ndiode 0 10u
xpd   ndiode ndiode nref nref sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo   out    ndiode vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bench_ibias
