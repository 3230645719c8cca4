* ============================================================================
* bench_sources.spice   Supplies, references and levels of the top benches
* ============================================================================
* Plain elements, not a subcircuit, so that the supply currents can be read
* as i(vdda) and i(vddd) in every deck that includes this file.

* Supplies
vdda  vdda   0 {vdd}
vddd  vddd   0 {vddd}

* References and levels through their source impedances
vrp   vrp_s  0 1.05
vrn   vrn_s  0 0.55
rrp   vrp_s  vrefp 100
rrn   vrn_s  vrefn 100
vlo   vlo_s  0 0.1
rlo   vlo_s  vlo 1k
vmd   vmid_s 0 0.6
rmd   vmid_s vmid 1k

* Reference current from VDDA
xib   ibias  vdda bench_ibias

* Clock, 32 MHz with 0.5 ns edges
vclk  clk_s  0 pulse(0 {vddd} 5n 0.5n 0.5n 15.125n 31.25n)
rclk  clk_s  clk 50
