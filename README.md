# lumtick

lumtick is an 8-bit single-slope housekeeping ADC for a power-management chip, built on SKY130 1.8 V devices. It converts a divided rail of 0.1 to 1.1 V, taken through a 10 kOhm source, and is powered down between conversions. A single-slope gain follows the absolute RC product of its integrator, which moves by +25.2 % (ss_cold) and -22.6 % (ff_hot) from its typical value at a fixed capacitor code (trim bench, extracted core, RC at code 12 of 4.976, 3.974 and 3.077 us). lumtick therefore trims its own RC at each cold wake-up with the RC auto-calibration loop of a direct-conversion tuner baseband (M.-C. Kuo et al., "A 1.2 V 114 mW Dual-Band Direct-Conversion DVB-H Tuner in 0.13 um CMOS", Section IV-B). A five-step binary search sets a 5-bit feedback-capacitor code so that the ramp reaches a mid-scale bench level in 128 clock periods, and every conversion then reuses the same ramp, sampler and comparator.

```
 VIN --10k--+                                   VREFP   VREFN
 VMID ------+--[ sampler ]  H+ H-                 |       |
 VLO -------+   TG mux, 2 x 2 pF, --[ Cc ]--+    [R]     [R]  407 kOhm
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

The table below gives each row of the specification, and the project's own rows, with its result from one run: `.ci/run` in a fresh clone of commit f06ca8c, whose `signoff run` ended in SIGNOFF PASS for all three configurations. The integrator core (OTA, CMFB, input and reset resistors, both MIM banks) is simulated as its extracted layout (capacitance only) in every bench that contains it. The other blocks are transistor-level schematics with junction areas and estimated wire loads, so a row reads "extracted core" where its bench contains the core, "schematic" where it does not, and "model" where the figure comes from the real-number model. Each row gives its worst value over the corners that it is judged at (tt 1.8 V 25 C, ss_cold 1.62 V -40 C, ff_hot 1.98 V 85 C), and the rows marked 1.62 V, 85 C are judged at each of those process corners with the supply at 1.62 V and the temperature at 85 C. The datasheet (doc/datasheet.rst) gives the same figures with their operating conditions.

| Row | Limit | Result | Worst at | Netlist | Status |
|---|---|---|---|---|---|
| Gain error after trim (0.2 and 1.0 V), real-valued codes | within +-2 %FS | -0.58 %FS (ss_cold +0.27, ff_hot +0.21) | tt | extracted core | met |
| Gain error after trim, integer codes (printed beside it) | printed | -0.39 %FS (ss_cold +0.10, ff_hot +0.10) | tt | extracted core | printed |
| Gain error before trim (CAL_BYPASS, code 12) | printed | +24.0 %FS, -22.7 %FS (tt -0.6) | ss_cold, ff_hot | extracted core | printed |
| Offset, 30 mismatch samples | within +-4 LSB at 3 sigma | -0.62 to +0.51 LSB | tt | schematic | met |
| Enable to first valid code at mid-scale | at most 45 us | 33.4 us | ss_cold | extracted core | met |
| Supply current while converting, logic included (first 64 periods of a conversion at mid-scale) | at most 0.75 mA | 0.346 mA | tt | extracted core | met |
| Power-down current of VDDA | at most 1 uA | 0.168 uA | ff_hot | extracted core | met |
| INL over a full input ramp | at most 1 LSB (stretch 0.5) | 0.071 LSB (tt 0.051, ss_cold 0.051), model without the comparator path's bow of up to 0.25 LSB | ff_hot | model | met |
| DNL over a full input ramp | at most 0.5 LSB | 0.060 LSB | ff_hot | model | met |
| INL at 1.62 V, 85 C (project row) | at most 1 LSB | 0.094 LSB, model without the comparator path's bow of up to 0.19 LSB at 1.62 V, 85 C | ff | model | met |
| DNL at 1.62 V, 85 C (project row) | at most 0.5 LSB | 0.059 LSB | ff | model | met |
| OTA incremental gain at 0 and 1 V of output difference (project rows) | at least 256 | 1883 and 1463 | ff_hot, ss_cold | extracted core | met |
| The same at 1.62 V, 85 C (project rows) | at least 256 | 1729 and 795 | ff | extracted core | met |
| Trim span each side of the centre RC | at least 30 % | 30.57 % | ff_hot | extracted core | met |
| Largest trim step | at most 2 % | 1.977 % | ss_cold | extracted core | met |
| Code error of trimmed conversions at 0.2, 0.6, 1.0 V | at most 6 LSB | 1.4 LSB (ss_cold 0.6, ff_hot 0.6) | tt | extracted core | met |
| Code error of a trimmed conversion at 1.08 V (project row) | at most 6 LSB | 1.88 LSB (codes 249, 252, 251) | tt | extracted core | met |
| Integrator phase margin, codes 0 and 31, integrating and in reset | at least 60 deg | 70.5 deg | ff_hot | extracted core | met |
| CMFB phase margin, integrating and in reset | at least 45 deg | 75.8 deg | ff_hot | extracted core | met |
| Preamplifier phase margin in auto-zero | at least 60 deg | 63.4 deg | ss_cold | extracted core | met |
| Start-up of integrator and preamplifier, from either rail and from power-down | at most 3 us | 2.35 us | ss_cold | extracted core | met |
| Model against transistors, code at mid-scale (CAL_BYPASS) | at most 1 LSB | 0 LSB (real-valued codes within 0.07) | every corner | model and extracted core | met |
| Sequencer testbenches around the model (failures, checks, unknown outputs after reset) | 0, at least 64, 0 | 0, 2852, 0 | one run | RTL | met |
| Sequencer flow: setup slack, hold slack, violations | at least 0 ns, 0 ns, 0 | 3.203 ns, 0.142 ns, 0 | slow, fast | routed layout | met |
| Warm wake-up to a full-scale code (stretch) | at most 12 us | 11.25 us (code 255 at every corner) | tt | extracted core | met |
| RC at code 31 of the lowest-RC parts, ss with low passives at -40 C, 1.62 and 1.98 V (project row, code-range configuration) | at least 4.012 us (4.0 us with 0.3 % to spare) | 4.017 us (4.031 at 1.62 V) | 1.98 V | extracted core | met |
| RC at code 0 of the highest-RC parts, ff and ss with high passives at 85 C, 1.62 V (project row, code-range configuration) | at most 3.988 us (4.0 us with 0.3 % to spare) | 3.983 us (ss 3.945) | ff | extracted core | met |
| IBIAS current against the 10 uA reference (project row) | 0.95 to 1.05 | 0.993 | ss_cold | extracted core | met |
| IBIAS pin below VDDA (project row) | at least 0.3 V | 0.786 V | ss_cold | extracted core | met |
| First against second code after a CAL_BYPASS wake-up at 0.6 V (project row) | at most 1 LSB | 0 LSB | every corner | extracted core | met |
| Landing window with the offset term, low and high edge (project rows) | within +-2 % | -1.91 %, +1.64 % (tt -1.61 to +1.45, ss_cold -1.91 to +1.64, ff_hot -0.99 to +1.62) | ss_cold | model | met |
| Gain error at code 12, transistors less model, CAL_BYPASS at 0.2 and 1.0 V (project row) | within +-0.1 % | -0.023 % (tt -0.021, ff_hot -0.014) | ss_cold | model and extracted core | met |
| Largest bank step, 30 MIM mismatch samples (project stretch row) | at most 2 % at 3 sigma | 1.990 % | tt | extracted core | met, see below |
| Noise of an input-resistor segment against 4kTR (project row) | 0.9 to 1.1 | 1.00 | every corner | kit model | met |
| Decision noise as an rms gain term of the calibration (project stretch row) | at most 0.033 % | 0.129 % (tt 0.105, ss_cold 0.073) | ff_hot | extracted core | missed, open in signoff/pending |
| Trim span of the drawn core alone (core configuration) | at least 30 % | 30.57 % | ff_hot | extracted core | met, with zero DRC errors and an LVS match |

The trim landed at code 12 at tt, 3 at ss_cold and 26 at ff_hot on the convert bench, and the model's own search lands on the same codes, with gains after trim 0.02 to 0.04 % above the convert bench's (-0.56, +0.30 and +0.26 %). In the same run the model bench converts 0.2 and 1.0 V at code 12 on transistors and in the model, and the gap in gain error is -0.014 to -0.023 % (design notes, section 19.6). The landing window sweeps every RC of a corner by one code step either side of the corner's own, never past the kit's RC extremes (RC at code 12 from 2.854 to 5.328 us, and the model bench fails a corner outside them), and adds the offset row's 3-sigma term (0.48 % of gain) at each edge. At those extremes the code range has 1.17 % of RC to spare for the lowest-RC part and 1.74 % for the highest-RC part, and the convert bench there lands at code 31 with +0.62 % after trim and at code 0 with -0.57 % (design notes, section 19.7).

The code range reaches the 4.0 us target with 0.3 % of RC to spare at the kit's extreme parts, which a configuration of their own (signoff/lumtick_reach.toml) judges with the trim bench alone. The input resistors are drawn 2 um wide, because the poly width that the MOS corner carries moved the 1 um strips by 1.1 % either way (design notes, section 19.2).

The model follows the OTA's measured incremental gain against its output difference, so it bends and stops the ramp only where the circuit does, and it takes a ramp delay for every code. At 1.62 V and 85 C the OTA keeps an incremental gain of 795 to 1020 at 1 V of output difference over the process corners, and the convert bench at tt, 1.62 V and 85 C read 251 at 1.08 V where the model read 251.85 (design notes, section 17).

The planted faults (bank bit miswired, OTA output sinks diode-connected, bank plates on the wrong track in the layout, valid flag set with the code write) are each caught in the same run. In the OTA fault's copy the block runs read an incremental gain of 32 to 37 at the balance and 0.06 to 1.8 at 1 V of output difference, so the ramp bends and clips, and the model's INL reads 23.6, 56.3 and 10.4 LSB at tt, ss_cold and ff_hot. The fault's transistor ramp at 1.0 V never crosses at tt and ss_cold (code 255), so its gain and gap figures are left out there.

The decision noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. It is 0.36 to 0.64 mV rms at the converter input (noise bench, same run), two to four times the design budget of 0.15 mV (lumtick design budgets, section 2). The charge that the auto-zero freezes on the preamplifier inputs dominates, and the integrator's own noise between the auto-zero opening and the release adds 0.19 to 0.23 mV. It gives a random gain term of 0.073 to 0.129 % rms in the calibration and 0.09 to 0.16 LSB rms on a single conversion. This is the open item of this release.

The drawn core measures 515 x 235 um (120,811 um2) and adds 4.42 pF of wiring capacitance in all (core configuration). Its layout is shown below, the MIM array at the left with its dummy ring, then the input and sense resistors in n p p n groups, the compensation and plate capacitors, and the MOS row under its channel of tracks.

![Layout of the integrator core](doc/plots/lt_core_layout.png)

Six mismatch samples of the whole converter at tt (`make mismatch`, extracted core) read -1.03 to +1.15 % after trim on an earlier circuit, before the model's changes, the CMFB finger change and the low-code threshold change, and were not rerun for this release (design notes, section 10). The kit's simulated MIM mismatch is six times smaller than the figure that the design budgets used, so the bank-step row reads 1.991 %, while the budget's figure gives about 2.07 % at 3 sigma (design notes, section 8.5).

The short benches and the model bench were also run at sixteen crossed corners of the specification's ranges (`make crossings`, design notes, section 9) on the core with 1 um input resistors. The model's INL and DNL held at every crossing, at worst 0.106 and 0.063 LSB (without the comparator path's bow), and the OTA kept an incremental gain of at least 686 at 1 V of output difference. The landing window's low edge read -2.10 % and -2.03 % at the two high-RC parts at 85 C and 1.62 V (slow and fast MOS), past -2 %, where no row is judged. `make crossings` was not rerun on the 2 um core, whose crossings now include ss with low passives at 1.98 V and -40 C. The model bench at the fast high-RC part on the new core reads -2.03 % again.

Open items are listed with their reasons in `signoff/pending`, which CI prints.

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

Every wake-up calibrates unless KEEP is high and a valid code is stored. The RC product drifts by about 0.05 % per degree (RC at code 12 from 3.89 us at -40 C to 4.14 us at 85 C, trim bench at tt, schematic), and the search leaves a residual of -1.4 to +1.2 % (design notes, section 8.1), so KEEP must be used only while the die temperature stays within 5 C of the temperature at the last calibration.

## 3 Operation

Each ramp is preceded by a reset phase of 32 clock cycles (96 after a wake-up). The integrator is then a resistive-feedback amplifier whose outputs settle to 0.8 V, the sampler tracks VIN (VMID during calibration) against VLO, and the preamplifier stores its own offset in unity feedback. The sampler then opens, the auto-zero opens, and the coupling network swaps, which moves the preamplifier inputs by the held difference. On the next edge the integrator ramps the reference difference and the latch is clocked every cycle. The code is the number of whole clock periods before the first latch edge that reads crossed.

A cold wake-up runs five calibration ramps against VMID, most significant bit first. A bit is kept when the count is at most 129. From trial code 8 up a calibration ramp starts on the falling clock edge, half a period after a conversion ramp would, so the last kept crossing is 129.5 clock periods of ramp. Below code 8, where the slow high-RC part lands and the steps are coarser, the ramp starts on the rising edge and the last kept crossing is 130.0 periods. The result is written to the stored code, and its valid flag is set one cycle later if the sequencer is still running. Conversions then repeat while EN is high.

## 4 Repository

The design is kept in the following folders.

| Folder | Content |
|---|---|
| spice/ | one SPICE subcircuit per block (sampler, drawn integrator core with the OTA, CMFB, resistors and MIM banks, bank switches, comparator) and the integrator and top levels with the bias |
| layout/ | the klayout.db script that draws the integrator core |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the analog path and its Icarus top |
| bench/ | ngspice testbenches named for what they measure, the convert bench's two decks and driver in bench/convert/, the model bench's block decks and driver in bench/model/, the measurement scripts of the convert and noise benches, the linearity arithmetic, the crossed corners, and shared bench sources |
| synth/ | the Yosys script and the netlister that turn the sequencer into a SPICE netlist of kit cells |
| flow/ | the OpenROAD flow settings, SDC and run script of the sequencer, and the parser of the flow's reports |
| tests/ | Icarus testbenches of the sequencer, pytest cases, and their inputs in tests/cases/ |
| signoff/ | the sign-off configurations of the converter, of the drawn core and of the code range at the kit's RC extremes, the locked limits and the list of open items |
| mk/ | make fragments for the sequencer, its flow, the layout, the datasheet plots, and the crossed-corner and mismatch sweeps |
| doc/ | datasheet, design budgets, design review table, design notes, and the plots with the scripts that make them |

## 5 Build and test

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen, Python 3 with NumPy and pytest, and the sky130A kit under `$PDK_ROOT`. All of them except `signoff`, the EDA tools and the kit are installed by `.ci/run`.

| Command | What it does |
|---|---|
| `make run` | the convert bench at tt: a cold wake-up with trimmed and warm conversions, beside a CAL_BYPASS wake-up with its conversions (table below) |
| `make layout` | draws the integrator core into build/gds/lt_core.gds (`make layout-png` renews the layout plot) |
| `make test` | the Icarus tests of the sequencer and the pytest cases, then `signoff run`, whole, on signoff/lumtick.toml, signoff/lumtick_core.toml and signoff/lumtick_reach.toml |
| `make crossings` | the short benches, the convert bench's CAL_BYPASS deck and the model at the crossed corners of bench/crossings.toml, outside CI |
| `make mismatch` | the convert bench at tt over six mismatch samples, with each sample's gain after trim, outside CI |
| `make flow` | the stock OpenROAD flow of the sequencer into build/flow, printing its slack and violations |
| `make plots` | renews the datasheet plots from the outputs of a sign-off run (`PLOT_RUN`, by default build/signoff/lumtick); needs matplotlib |

`make run` runs the convert bench at tt, whose two decks run side by side, one ngspice thread each: the trimmed deck (a cold wake-up from power-down with its search and first code, trimmed conversions at 0.2, 1.0 and 1.08 V, EN low for 1 us and a KEEP warm wake-up at 1.1 V) and the CAL_BYPASS deck (a wake-up from power-down with two conversions at 0.6 V, then 0.2 and 1.0 V). It takes 33 to 40 minutes, the time of the trimmed deck (CI runs of commits f06ca8c and d6578b7), and prints the figures below, with the codes' ideal values at zero gain error. The records of the two decks (EN, VALID, DONE, the reset, tracking and auto-zero lines, DOUT and TRIM as numbers, the preamplifier output and both integrator outputs) are written to trimmed.dat and untrimmed.dat in build/signoff/lumtick.sim.convert/spec/convert/tt/, with the decks, their ngspice logs and the bench's output (command.log) beside them. The run simulates the integrator core as its extracted layout and the sampler, comparator, bank switches and bias as schematics, so its rows print "on the schematic" and its last line names those schematic blocks.

| Figure | Conversion | Ideal |
|---|---|---|
| trim_code | landing code of the cold wake-up's search | 12 at tt |
| wake_us | EN to the first valid code at 0.6 V | at most 45 us |
| code_02, code_06, code_10 | trimmed codes at 0.2, 0.6 and 1.0 V | 25.6, 128, 230.4 |
| code_108, real_code_108 | trimmed code at 1.08 V, and its real-valued code | 250.9 |
| gain_error_pct, gain_error_integer_pct | gain error after trim from 0.2 and 1.0 V, real-valued and integer codes | 0 |
| gain_error_untrimmed_pct | the same with CAL_BYPASS at code 12 | 0 |
| warm_code, warm_wake_us | code of a warm wake-up at 1.1 V, and its time from EN | 255, at most 12 us |
| first_code, second_code, first_code_step_lsb | first two codes at 0.6 V after the CAL_BYPASS wake-up, and their difference | 128, 128, 0 |
| q_wake_PIN_pc, q_conv_PIN_pc | charge drawn from VREFP, VREFN, VMID, VLO and VIN over the cold wake-up and over the conversion at 1.0 V | datasheet, section 9.6 |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is an open item in `signoff/pending`.

CI runs `make test` from `.ci/run`. For commit 567c878 it took 3,363 s of wall time on 8 cores in a fresh clone with an empty HOME, with 262 CPU minutes of tools (259.5 user and 2.1 system, printed by `.ci/run`), and ended in SIGNOFF PASS for all three configurations. Its circuit and benches are those of commit f06ca8c, whose CI run took 3,624 s and 301 CPU minutes; the trimmed deck of the convert bench ran 28 CPU minutes a corner in the run of 567c878 against 33 in that of f06ca8c, so the machine's speed moves these times by about 15 %. The budget of this release is 140 CPU minutes and 30 minutes on 8 cores, and both are missed (signoff/pending, ci_cpu_time). This release adds about 30 CPU minutes to the previous one's 285, as the runs of f06ca8c and of the release before it read: the model bench's transistor conversions at 0.2 and 1.0 V (about 18 minutes, and 10 more in the planted OTA fault's copy) and the code-range configuration (4.5 minutes). The trimmed deck ran 40 CPU minutes a corner in the previous release's run, so those two runs do not compare one for one either. What each earlier change saved, measured side by side, is given in the design notes, section 18.

The time of each bench in the CI run of commit 567c878 is given below. Command benches print the CPU time of each of their decks, which the table adds up. For the plain decks the time runs from the start to the end of each run's own folder, with one ngspice thread a run and at most one run a core, so it bounds the run's CPU time. The machine ran eight runs or more at once, and the command benches run two decks each.

| Bench | Runs | CPU minutes, all runs | Longest run |
|---|---|---|---|
| convert (trimmed deck, CAL_BYPASS deck) | 3 corners, two decks each | 119.6 | 34.8 min (both decks at one corner, trimmed deck 28 CPU min) |
| model (five block decks, two at a time, with the CAL_BYPASS conversions at 0.6, 0.2 and 1.0 V, and the Icarus model) | 3 corners | 36.3 | 14.2 min |
| current (64 periods, sequencer as 237 kit cells) | tt | 18.2 | 18.2 min |
| powerdown | 3 corners | 17.8 | 6.2 min |
| startup (three starts) | 3 corners | 7.4 | 2.6 min |
| offset | 30 samples | 6.7 | 0.4 min |
| model_hot (four block decks and the Icarus model) | 3 corners at 1.62 V, 85 C | 6.7 | 1.8 min |
| trim | 3 corners | 6.3 | 2.4 min |
| noise | 3 corners | 4.0 | 1.8 min |
| flow (OpenROAD, slow and fast corners) | once | 3.9 | 3.9 min |
| opbias | 3 corners | 2.8 | 1.0 min |
| stability | 3 corners | 2.5 | 0.9 min |
| bankstep | 30 samples | 1.0 | 0.1 min |
| logic (nine Icarus testbenches) | once | 0.1 | 0.1 min |
| planted faults (model, trim and logic benches in copies) | | about 38, of which the OTA fault's model runs 36.0 | 1,089 s of wall time |
| core configuration (DRC, LVS, extraction, trim, layout fault) | | about 3.5 | about 1.5 min |
| code-range configuration (trim at the four extreme parts) | | 3.1 | 0.8 min |

A machine with 2 cores is estimated from this run at 262 / 2, about 131 minutes (about 150 at the speed of the run of f06ca8c), plus a few minutes where the longest runs end with no other run beside them, past CI's limit of 120 minutes. The trimmed deck of the convert bench and the model bench's CAL_BYPASS deck set the wall time on 8 cores.

Outside CI, `make crossings` runs about 400 CPU minutes and `make mismatch` about 140, both at the speed of the earlier runs.

