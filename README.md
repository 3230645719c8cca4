# lumtick

lumtick is an 8-bit single-slope housekeeping ADC for a power-management chip, built on SKY130 1.8 V devices. It converts a divided rail of 0.1 to 1.1 V, taken through a 10 kOhm source, and is powered down between conversions. A single-slope gain follows the absolute RC product of its integrator, which the kit spreads by -22 % to +24 % over its corners. lumtick therefore trims its own RC at each cold wake-up with the RC auto-calibration loop of a direct-conversion tuner baseband (M.-C. Kuo et al., "A 1.2 V 114 mW Dual-Band Direct-Conversion DVB-H Tuner in 0.13 um CMOS", Section IV-B). A five-step binary search sets a 5-bit feedback-capacitor code so that the ramp reaches a mid-scale bench level in 128 clock periods, and every conversion then reuses the same ramp, sampler and comparator.

```
 VIN --10k--+                                   VREFP   VREFN
 VMID ------+--[ sampler ]  H+ H-                 |       |
 VLO -------+   TG mux, 2 x 2 pF, --[ Cc ]--+    [R]     [R]  413 kOhm
                swap network                |     |       |
                                            |  [ integrator ]---- VOP, VON
                                            |   OTA, CMFB,          |
                                          X+ X-  Cbank(TRIM)     [ Cr ]
                                            |    reset R            |
                                            +-----------------------+
                                            |
                                 [ preamp with auto-zero ]
                                            |
                                 [ StrongARM, SR latch ]--- cmp ---+
                                                                    |
 IBIAS --> bias mirrors   EN RST_N RECAL CAL_BYPASS KEEP CLK --[ sequencer ]--> DOUT, VALID, DONE, TRIM
```

## 1 Key parameters

The table below gives each figure of the specification with the run that produced it. Every figure comes from transistor-level schematics with junction areas and estimated wire loads, simulated by ngspice under `signoff`. No block has been drawn yet, so no figure comes from an extracted layout, and no figure comes from the model, which is not built yet.

RESULTS_TABLE

Rows marked open are listed with their reasons in `signoff/pending`, which CI prints.

## 2 Ports

The IP has the following ports. Logic levels follow VDDD, and the analog pins are driven through a real source impedance on every bench.

| Port | Dir | Level | Function |
|---|---|---|---|
| VDDA, VSS | supply | 1.62 to 1.98 V | analog supply and common ground |
| VDDD | supply | 1.62 to 1.98 V | sequencer supply |
| VIN | in | 0.1 to 1.1 V | divided rail, through 10 kOhm |
| VLO | in | 0.1 V | input reference, against which the input is held |
| VMID | in | 0.6 V | mid-scale bench level for calibration |
| VREFP, VREFN | in | 1.05 V, 0.55 V | ramp reference, 0.5 V difference |
| IBIAS | in | 10 uA | bench reference current, opened by a series switch while EN is low |
| CLK | in | 32 MHz | counter and latch clock |
| EN | in | logic | wake-up when high, power-down of the analog blocks when low |
| RST_N | in | logic | clears the sequencer and the stored code's valid flag |
| RECAL | in | logic | clears the valid flag, so the next wake-up calibrates |
| CAL_BYPASS | in | logic | read at wake-up: the nominal code 01100 is used and the search skipped |
| KEEP | in | logic | read at wake-up: a stored valid code is reused (warm wake-up) |
| DOUT[7:0] | out | logic | code, straight binary, 0.1 V gives 0 |
| VALID | out | logic | high from the first valid code until EN falls |
| DONE | out | logic | one-cycle pulse each time DOUT takes a new code |
| TRIM[4:0] | out | logic | capacitor code in use |

Every wake-up calibrates unless KEEP is high and a valid code is stored. The RC product of the kit's resistor and capacitor drifts by about 0.05 % per degree, and the search leaves up to 1.3 % of residual, so KEEP must be used only while the die temperature stays within 5 C of the temperature at the last calibration.

## 3 Operation

Each ramp is preceded by a reset phase of 32 clock cycles (96 after a wake-up). The integrator is then a resistive-feedback amplifier whose outputs settle to 0.8 V, the sampler tracks VIN (VMID during calibration) against VLO, and the preamplifier stores its own offset in unity feedback. The sampler then opens, the auto-zero opens, and the coupling network swaps, which moves the preamplifier inputs by the held difference. On the next edge the integrator ramps the reference difference and the latch is clocked every cycle. The code is the number of whole clock periods before the first latch edge that reads crossed.

A cold wake-up runs five calibration ramps against VMID, most significant bit first, and keeps a bit when the ramp reaches VMID within 129 counts. The result is written to the stored code, and its valid flag is set one cycle later if the sequencer is still running. Conversions then repeat while EN is high.

## 4 Repository

The design is kept in the following folders.

| Folder | Content |
|---|---|
| spice/ | one SPICE subcircuit per block (sampler, OTA, CMFB, capacitor bank, comparator) and the integrator and top levels |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| bench/ | ngspice testbenches named for what they measure, the measurement script of the convert bench, and shared bench sources |
| synth/ | the Yosys script and the netlister that turn the sequencer into a SPICE netlist of kit cells |
| tests/ | Icarus testbenches of the sequencer, pytest cases, and their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review table and design notes |

## 5 Build and test

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, Python 3 with NumPy and pytest, and the sky130A kit under `$PDK_ROOT`. All of them except `signoff`, the EDA tools and the kit are installed by `.ci/run`.

| Command | What it does |
|---|---|
| `make run` | a cold wake-up and trimmed conversions at the typical corner, printing the codes and the trim code |
| `make test` | the Icarus tests of the sequencer and the pytest cases, then `signoff run signoff/lumtick.toml`, whole |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is an open item in `signoff/pending`.

CI_TIMES
