# riegel

riegel is a chopper-stabilised, capacitively coupled ECG front-end hard macro for an
implantable cardiac monitor on IHP SG13G2. It amplifies the differential electrode
signal by 32 dB with its offset and 1/f noise moved to the 10 kHz chopping frequency.
Every NMOS of the analog blocks and of the sequencer's output drivers is an
enclosed-layout transistor (ELT), so that its leakage stays low after the dose that an
implant takes near a radiotherapy field. The sequencer's standard cells use the kit's
two-edge NMOS on VDDD, which is cut in power-down. The macro has a power-down pin and
a defined wake-up. It uses sg13_lv devices only, on one 1.08 to 1.32 V supply, from 0
to 70 C.

The input chopper, the feedback chopper, the CMFB and the OTA are drawn in Magic
and simulated as extracted in every bench. The other blocks are schematics. A
real-number SystemVerilog model with parameters from corner block runs carries the
long records, the sequencer has a self-checking bench around the model, and it goes
through the kit's stock OpenROAD flow. The datasheet is `doc/datasheet.rst`. Rows
still open stand in `signoff/pending` with their reasons.

## 1. Design

The electrode signal is chopped before the 10 pF input capacitors, so the OTA sees it
as a square wave around its virtual ground and demodulates it at the cascode sources
of its folded cascode. Its own offset and 1/f noise leave at 10 kHz instead. A
ripple-reduction loop (RRL) senses the 10 kHz ripple at the output and returns a
correcting current to the fold nodes. A positive-feedback loop (PFL) returns about
90 % of the charge that the input capacitors draw, which raises the input impedance.
The sequencer holds the whole signal path in a defined reset (HOLD) for six chopper
periods after power-down falls and raises READY two periods later.

```
 electrode        chop_in          capnet                 ota (folded cascode)          chop_fb
 51k||47n  INP -->[ CHin ]--> Cin --+--> GP ---[ PMOS pair -> fold nodes -> CHout -> cascodes ]--> OUTP
 51k||47n  INN -->[ CHin ]--> Cin --+--> GN                   ^   ^          ^                      OUTN
                                    |        pseudo-R to VCMI |   | rrl (Gm5) | cmfb (VCM)           |
                                    +-- Cfb <--[ CHfb ]<--------------------------------------------+
 OUTP/OUTN --> pfl (Cpf, CHpf) --> INP/INN
 CLK --> clkgen (non-overlap) --> PH1/PH2 to CHout, CHfb, rrl; PG1/PG2 (off in HOLD) to CHin, CHpf
 PD  --> power (PMOS headers for VDDA and VDDD, decoupling, always-on PD buffer and isolation)
         bias (beta multiplier, start-up, VCMI, BIAS_OK) ; seq (SystemVerilog) --> HOLD, READY
```

The macro has the following pins.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | electrode inputs, ±5 mV differential around VCM |
| OUTP, OUTN | analog out | differential output, 32 dB, common mode VCM, 2 pF each |
| VCM | analog in | common-mode reference, 0.45 V |
| CLK | digital in | 10 kHz chopper clock, 50 % duty |
| PD | digital in | power-down, active high |
| READY | digital out | low in power-down, high once the output has settled |

The blocks are one subcircuit a file in `ip/`, and `ip/riegel.spice` wires them. The
sequencer is `rtl/seq.sv`, which runs inside the transistor benches through ngspice's
d_cosim with Icarus. Every ELT line is made by `riegel/elt.py` from its geometry,
which the comment line above the device gives.

## 2. Results

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, passives wcs) and ff_hot
(1.32 V, 70 C, passives bcs). All figures in the table below come from
`signoff run signoff/riegel.toml` in the `.ci/run` named at the end of this section,
and `doc/results.py` writes the table from that run's folders, as it does the
datasheet's. Every transistor bench simulates the whole macro with the input chopper,
the feedback chopper, the CMFB and the OTA as drawn and extracted, and the other blocks
as schematics with junction areas and estimated wire loads. The ron bench simulates
the extracted input chopper alone. Model rows come from the real-number model with
parameters from the corner's block runs. An empty cell is a corner that the row does
not ask for, ranges cover the mismatch samples, and "none" marks a run that gave no
figure.

<!-- results begin -->

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Closed-loop gain, whole circuit on transistors, typical corner (gain_tt) | 31.5 to 32.5 dB | 32.16 |  |  | transistors, core extracted | met |
| Closed-loop gain from period-averaged output, +-1 mV steps through the electrode model (gain) | 31.5 to 32.5 dB | 32.16 | 32.12 | 32.09 | transistors, core extracted | met |
| Input noise at 10 kHz, .noise estimate with switches held in each phase (noise_10k) | at most 80 nV/rtHz | 56.38 | 55.91 | 64.18 | transistors, core extracted | met |
| Residual input offset magnitude, untrimmed, fixed-seed mismatch (offset) | at most 20 uV | 1.234 to 6.959 | 0.5306 to 8.994 | 3.36 to 4.433 | transistors, core extracted | met |
| Differential output ripple at 10 kHz, fixed-seed mismatch (ripple) | at most 20 mVpp | 13.58 to 15.61 | 15.54 to 17.82 | 11.77 to 13.59 | transistors, core extracted | met |
| Power-down falling to READY with period-averaged output within 1 mV of settled (wakeup) | at most 2 ms | 1 | 0.95 | 1 | transistors, core extracted | met |
| Supply current in power-down (i_pd) | at most 20 nA |  |  | 10.45 | transistors, core extracted | met |
| Supply current, active (i_active) | at most 20 uA | 13.18 |  |  | transistors, core extracted | met |
| Integrated input noise 0.5 to 250 Hz, estimated from .noise (noise_int) | at most 1.2 uVrms | 0.8435 | 0.8383 | 0.9517 | transistors, core extracted | met, stretch |
| CMRR at 50 Hz on the model, capacitor spread from mismatch runs (cmrr_50) | at least 80 dB | 102 | 93.94 | 97.02 | model | met, stretch |
| Differential loop phase margin, switches held in each phase (pm_dm) | at least 60 deg | 91.04 | 89.29 | 90.77 | transistors, core extracted | met |
| Common-mode feedback loop phase margin, switches held in each phase (pm_cm) | at least 45 deg | 63.5 | 65.97 | 60.42 | transistors, core extracted | met |
| Ripple-reduction loop phase margin, switches held in each phase (pm_rrl) | at least 45 deg | 89.32 | 86.81 | 89.47 | transistors, core extracted | met |
| Reference start-up, from a supply ramp and from power-down falling (startup) | at most 250 us | 58.53 | 50.62 | 42.17 | transistors, core extracted | met |
| Model gain against the transistors (model_gain) | at most 0.2 dB | 0.0195 |  |  | model | met |
| Self-checking sequencer bench around the model, failed checks (logic_bench) | 0 | 0 |  |  | RTL in Icarus | met |
| Sequencer reset test in Icarus, unknown outputs (logic_reset) | 0 | 0 |  |  | RTL in Icarus | met |
| Worst setup and hold slack, slow and fast Liberty, 5% derate (flow_slack) | at least 0 ns | 0.1241 |  |  | stock flow | met |
| Routing and timing-rule violations after the stock flow (flow_violations) | 0 | 0 |  |  | stock flow | met |
| Input chopper on-resistance at VCM +-5 mV, worst switch (ron_in) | at most 4.5 kOhm | 0.2486 | 0.9201 | 0.1406 | chop_in, extracted | met |
| Differential input impedance from the mean input current at +5 mV (zin) | at least 25 MOhm | 85.15 | 91.62 | 74.64 | transistors, core extracted | met |
| Shift of GP, GN from VCMI, period averages of the chopped run, fixed-seed mismatch, magnitude (gp_shift) | at most 20 mV | 1.143 to 1.827 | 0.2099 to 0.4681 | 0.9467 to 3.599 | transistors, core extracted | met |
| OTA open-loop DC gain from the differential loop gain (a0) | at least 80 dB | 93.32 | 98.83 | 79.41 | transistors, core extracted | pending |
| Gain of a 1 mV step from +5 to +4 mV at the range limit, period-averaged (gain_range) | 31.5 to 32.5 dB | 32.16 | 32.12 | 32.1 | transistors, core extracted | met |
| Period-folded output ripple at +5 mV, chopper-edge glitch included (glitch_range) | at most 20 mVpp | 114.9 | 120.7 | 107.6 | transistors, core extracted | missed, stretch |
| Wake-up at +5 mV, and at -5 mV after a 20 us PD pulse, fixed-seed mismatch (wakeup_mm) | at most 2 ms | 0.98, 2 of 6 none |  |  | transistors, core extracted | pending |
| Wake-up at -5 mV after a 20 us power-down pulse on a settled macro, fixed-seed mismatch (wakeup_pulse) | at most 2 ms | 0.98, 2 of 6 none |  |  | transistors, core extracted | pending |
| Differential output ripple, three sigma about the mean (ripple_3sigma) | at most 20 mVpp, 3sigma of the samples | 13.58 to 15.61 | 15.54 to 17.82 | 11.77 to 13.59 | transistors, core extracted | met, stretch |
| Ripple envelope overshoot after HOLD release, fixed-seed mismatch (rrl_overshoot) | at most 20 % | 1.168 to 2.193, 2 of 6 none |  |  | transistors, core extracted | pending |
| Closed-loop gain of the real-number model, parameters from the corner's block runs (gain_model) | 31.5 to 32.5 dB | 32.18 | 32.16 | 32.11 | model | met |

<!-- results end -->

Every transient run of this landing's sign-off gives its figure at every corner and
sample. The open rows are a0 at ff_hot, 0.6 dB short of 80 dB (item 44), and the three
rows of the mismatch wake runs, where samples 4 and 6 still move 0.110 and 0.108 mV over
the last five periods of the second wake-up (items 40 and 47). The stretch row
glitch_range reads 107.6 to 120.7 mVpp, since the swapped Cfb and Cpf pull the outputs
at each edge at +5 mV (item 40). The planted capnet, sequencer and bias faults are
caught, and the chop_in fault stays a listed miss. `doc/design_review.rst` section 4
holds the review of the drawn core with the runs behind each figure.

The ripple rows fold the output on every phase at which the simulator wrote a time
point, so the spike after each chopper edge counts in full. The input impedance takes
the whole current of each pin through a 0 V source, and the supply currents sum every
pin, the inputs included. gp_shift comes from the chop bench's period averages of GP,
GN and VCMI, and GP and GN still rise by about 0.2 mV a period in its window, so the
row reads a lower bound of the settled shift (about 5 mV in a 5 ms scratch run at tt,
`doc/failures.rst` item 45). The settled shift is not shown within 20 mV at every
sample, and the chop output's offset also drifts by up to 4 uV across the window, so
both stand in `signoff/pending` under keys of their own although their rows pass. pm_rrl is the margin of the held loop with the RRL's
sense transfer taken at the chopping frequency (item 46). The noise and stab benches
keep their held-phase analyses, whose operating points come from ngspice's transient
fallback (item 45).

Every transient bench (gain, supply, chop, wake, wake_mm, start and the model bench's
transistor run) is a command of `riegel/transient.py`. It runs the deck with a 50 ns
step limit, and reruns a run that stops short of its end with 25 and then 10 ns, saying
so on stderr (item 52). Without a limit 24 of 36 runs stopped, mostly at the clock edge
where HOLD falls, whose cause is not found (item 8). The table below
gives each bench's runs, its reruns and the run time summed over its runs, from the
folders of the `.ci/run` named below. Each run is one ngspice thread and the runs had
a core each, so the run time is close to the CPU time.

<!-- times begin -->

| Bench | Runs | Reruns | Run time (min) |
|---|---|---|---|
| chop | 18 | 2 | 90.8 |
| flow | 1 | 0 | 1.0 |
| gain | 3 | 0 | 13.5 |
| logic | 1 | 0 | 0.1 |
| model | 3 | 0 | 11.9 |
| noise | 3 | 0 | 6.2 |
| ron | 3 | 0 | 0.0 |
| stab | 3 | 0 | 19.8 |
| start | 3 | 0 | 6.6 |
| supply | 2 | 0 | 9.8 |
| wake | 3 | 0 | 23.9 |
| wake_mm | 6 | 0 | 66.6 |
| all | 49 | 2 | 250.2 |

<!-- times end -->

`.ci/run` on a clean clone of this landing with an empty HOME exited 0 in 42 minutes
40 seconds on eight cores and used 269 CPU minutes (user): 456 tests passed, both
configurations SIGNOFF OPEN, the specification check 2,020 s and the faults 389 s. The
table above comes from that run. On two cores it would take about 135 minutes, over
CI's limit of 120, and it is over the aims of 30 minutes and 160 CPU minutes, so the
item stands in `signoff/pending` with the attempts of items 8, 48 and 52.

## 3. Layout

The input chopper, the feedback chopper, the CMFB and the OTA are drawn by Magic Tcl
scripts in `layout/` (`make layout`), with every ELT drawn by the project's own
procedure. The drawn cells cover the areas below, as `signoff run signoff/core.toml`
of this landing measures them.

| Cell | Area (um2) |
|---|---|
| chop_in | 512 |
| chop_fb | 270 |
| cmfb | 2,971 |
| ota | 31,119 |
| drawn core | 34,872 |

The blocks not yet drawn are estimated at about 180,000 um2 and the sequencer's
flow die at 9,025 um2, so the whole macro comes to about 224,000 um2 before
floorplanning (datasheet, section 8).

![drawn cells](doc/layout_core.png)

Both DRC decks pass but for the kit's rule Gat.f, which no ring gate can meet, and
netgen matches each cell with the ELT widths within 10 %. Both items stand in
`signoff/pending` with 'tool:' reasons, because signoff runs Gat.f and holds widths
to 1 %; `make layout-check` is the project's stand-in. The netlist that the benches
simulate is Magic's capacitance extraction with each ELT's width recomputed by
Giraldo's model from its drawn ring.

## 4. Set-up

The project needs ngspice 45, Icarus Verilog, Magic, netgen, KLayout, Python 3
with pip, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
installed on this machine. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. The Python packages that the tests, measurements and plots import
(NumPy, pytest and Matplotlib) are listed in `requirements.txt`, and `make test` and
`make bench` install them first. The sequencer's flow uses the OpenROAD flow scripts
in `$FLOW_HOME`.

Run the gain bench at the typical corner:

```
make bench BENCH=gain CORNER=tt
```

Run the tests:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does all of it on a clean clone.
Items not yet met or built stand in `signoff/pending`, each with its reason. The
targets below run outside CI.

| Target | What it does |
|---|---|
| `make flow` | the sequencer through the stock OpenROAD flow into `build/flow` (`flow/run.sh`); the flow's own `make lvs` fails as installed and is not run |
| `make records` | the model's 10 Hz sine with THD, 60 s record and synthetic ECG, `doc/records.rst` |
| `make plots` | the datasheet's plots from a finished sign-off run in `build/signoff/riegel` |
| `make crossings` | the shortest benches at five corner crossings, `doc/crossings.rst` |

## 5. Departures from the plan

The following changes were made against the architecture, for the reasons given.

| Change | Reason |
|---|---|
| clkgen runs on VDDD, not VDDA | its edges bounced VDDA through the header; see `doc/failures.rst` |
| 20 pF on VDDA and 10 pF on VDDD, in `power` | the cut supplies had only wire capacitance |
| The HOLD driver's output stage draws from VDDA | no HOLD gate is held at VDD in power-down |
| chop_in clamps AP, AN to VCM in HOLD (new port VCM) | the input capacitors start from the electrode level at release |
| chop_fb runs on the free phases, also in HOLD | FP and FN stay driven while the outputs are shorted |
| pfl clamps its four plates to VCM in HOLD (ports HOLD, VCM) | no plate floats on leakage alone |
| Cfb is 242 fF | charge sharing of the swapped capacitors at each edge takes about 4 % off the averaged gain |
| bias uses rppd, not rhigh | smaller spread of the reference current over corners |
| Switch bodies sit at VSS, not at VCM | the switches meet ron_in at every corner with their bodies at VSS |
| Transient benches start in power-down | the sequencer is reset only by a PD or BIAS_OK edge |
| The pseudo-resistors' gate comes from a replica of VCMI (new bias port PSEUDO_GATE) | the gate at VSS let their resistance spread from 4.6 MOhm to 0.44 GOhm |
| Input pair of 160 um2 in 1 um fingers, VCMI replica with the same fingers | lower gate current against the pseudo-resistors, and VCMI at the pair's own Vsg |
| PMOS gain boosters on a replica, cascode sources at a PTAT reference | the NMOS boosters starved the cascode at ss_cold |
| Cascoded gm-C RRL integrator with chopped pair and sinks | the first integrator had a DC gain of about 2 |
| Cpf drawn as Cfb's twin, 240 fF | the input impedance rose from 75 to 140 MOhm at tt, both read on the resistor current alone (`doc/failures.rst` item 39) |
| The PFL's output-side clamps are stacks of three ELTs | single clamps let 7.8 nA from VCM in power-down at ff_hot |
| The OTA's NMOS chopper sits at the cascode drains, not the cascode sources | with boosted cascodes, a booster's offset stepped the fold nodes at every edge and gave 32 to 233 uV of offset in the previous landing |

## 6. Documents

`doc/datasheet.rst` is the macro's datasheet. `doc/design_review.rst` holds the
review items with the runs that cover them, `doc/failures.rst` each design failure
met on the way with its cause and fix, `doc/layout.rst` the drawn cells with their
checks and ELT widths, `doc/model.rst` the real-number model and its bench,
`doc/records.rst` the model's long records, and `doc/crossings.rst` the shortest
benches at the corner crossings.
