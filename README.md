# riegel

riegel is a chopper-stabilised, capacitively coupled ECG front-end hard macro for an
implantable cardiac monitor on IHP SG13G2. It amplifies the differential electrode
signal by 32 dB with its offset and 1/f noise moved to the 10 kHz chopping frequency.
Every NMOS is an enclosed-layout transistor (ELT), so that its leakage stays low after
the dose that an implant takes near a radiotherapy field. The macro has a power-down
pin and a defined wake-up. It uses sg13_lv devices only, on one 1.08 to 1.32 V
supply, from 0 to 70 C.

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
`signoff run signoff/riegel.toml` of this landing (report in `build/signoff/riegel/`).
Every bench simulates the whole macro with the input chopper, the feedback chopper,
the CMFB and the OTA as drawn and extracted (core extracted), and the other blocks
as schematics with junction areas and estimated wire loads. The ron bench simulates
the extracted input chopper alone. An empty cell is a corner that the row does not
ask for, and ranges cover the mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Gain, typical corner (gain_tt) | 31.5 to 32.5 dB | 32.16 | | | met |
| Gain (gain) | 31.5 to 32.5 dB | 32.16 | 32.12 | 32.09 | met |
| Input noise at 10 kHz, held-phase .noise estimate | 80 nV/rtHz | 56.4 | 55.9 | 64.2 | met |
| Integrated noise 0.5 to 250 Hz, estimate (stretch) | 1.2 uVrms | 0.84 | 0.84 | 0.95 | met |
| Residual offset, 6 mismatch samples | 20 uV | 1.2 to 7.0 | 0.5 to 8.8, 2 - | 3.4 to 4.4 | pending |
| Output ripple, 6 mismatch samples | 20 mVpp | 7.0 to 8.4 | 8.9 to 12.0, 2 - | 5.6 to 7.3 | pending |
| Wake-up at +5 mV | 2 ms | 1.00 | - | 1.00 | pending |
| Power-down current, all pins | 20 nA | | | 9.6 | met |
| Active current | 20 uA | 13.2 | | | met |
| Differential loop phase margin | 60 deg | 91.0 | 89.3 | 90.8 | met |
| CMFB loop phase margin | 45 deg | 63.5 | 66.0 | 60.4 | met |
| RRL loop phase margin | 45 deg | none | 88.1 | none | pending |
| Reference start-up | 250 us | 58.6 | 50.6 | 42.2 | met |
| Input chopper on-resistance, extracted | 4.5 kOhm | 0.25 | 0.92 | 0.14 | met |
| Input impedance at +5 mV | 25 MOhm | 189 | - | 164 | pending |
| Shift of GP from VCMI | 20 mV | 119.0 | 15.2 | 207.7 | pending |
| OTA open-loop gain | 80 dB | 93.3 | 98.8 | 79.4 | pending |
| Gain from +5 to +4 mV (gain_range) | 31.5 to 32.5 dB | 32.16 | - | 32.10 | pending |
| Edge glitch at +5 mV (glitch_range, stretch) | 20 mVpp | 82.2 | - | 72.0 | missed |
| Wake-up at +5 and -5 mV, 6 mismatch samples | 2 ms | 0.98, 2 no figure | | | pending |
| Wake-up after a 20 us PD pulse, 6 mismatch samples | 2 ms | 0.98, 2 no figure | | | pending |
| RRL overshoot after HOLD release, 6 samples | 20 % | 1.2 to 2.2, 2 no figure | | | pending |

A dash marks one of the three runs that ngspice stopped at ss_cold (chop samples 2 and
3, wake), and "no figure" a mismatch wake run whose output still moved more than
0.1 mV over its last five periods (items 8 and 40 of `doc/failures.rst`). The
operating points of the noise and stab benches converge only through ngspice's
transient fallback, because the held phase leaves the OTA's differential output and
the RRL integrator without a DC path (item 45). GP and GN are not settled there, so
the noise figures are provisional, the GP shift reads far above the 2.8 mV (tt) and
-12.7 mV (ff_hot) of settled operating points in scratch decks, and the held RRL loop
has no crossing at tt and ff_hot. Moving the OTA's NMOS chopper to the cascode drains
took the offset from 32 to 233 uV (sign-off run of the previous landing) down to under 9 uV, but left the open-loop gain at
ff_hot 0.6 dB short of its 80 dB (item 44). At 10 kHz the input pair makes 52 to 54 %
of the noise power, the fold sinks 11 to 17 %, the PMOS top sources 15 to 16 %, the
pseudo-resistors 7 to 15 % and the RRL 4 % (noise bench group table). The model, the
sequencer's sign-off benches and its flow are not built yet, so their rows are
pending.

Every transient deck runs with ngspice's KLU solver, 1 TOhm from each node to ground
(`rshunt`) and a 50 ns step limit (item 8 of `doc/failures.rst`). The table below
gives each bench's wall time a run in the `.ci/run` of this landing, with eight runs
sharing eight cores. Means include the runs that stopped. The specification check
took 1,446 s, and `.ci/run` on a clean clone with an empty HOME took 26 minutes
25 seconds (exit 0, 319 tests passed, both configurations SIGNOFF OPEN).

| Bench | Simulated | Runs | Wall time a run (s) |
|---|---|---|---|
| gain | 2.1 ms | 3 | 244 mean, 253 most |
| chop | 2.0 ms | 18 | 215 mean, 250 most |
| wake | 3.2 ms | 3 | 362 mean, 408 most |
| wake_mm | 4.0 ms | 6 | 500 mean, 512 most |
| supply | 2.2 ms | 2 | 233 mean, 239 most |
| start | 1.0 ms | 3 | 107 mean, 111 most |
| stab | .ac, 14 analyses | 3 | 343 mean, 651 most |
| noise | .noise | 3 | 121 mean, 165 most |
| ron | .op | 3 | under 1 |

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
| Cpf drawn as Cfb's twin, 240 fF | the input impedance rose from 75 to 140 MOhm at tt |
| The PFL's output-side clamps are stacks of three ELTs | single clamps let 7.8 nA from VCM in power-down at ff_hot |
| The OTA's NMOS chopper sits at the cascode drains, not the cascode sources | with boosted cascodes, a booster's offset stepped the fold nodes at every edge and gave 32 to 233 uV of offset in the previous landing |

## 6. Documents

`doc/datasheet.rst` is the macro's datasheet. `doc/design_review.rst` holds the
review items with the runs that cover them, `doc/failures.rst` each design failure
met on the way with its cause and fix, `doc/layout.rst` the drawn cells with their
checks and ELT widths, `doc/model.rst` the real-number model and its bench,
`doc/records.rst` the model's long records, and `doc/crossings.rst` the shortest
benches at the corner crossings.
