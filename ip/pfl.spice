* ----------------------------------------------------------------------------
* pfl.spice : positive-feedback loop raising the input impedance
* ----------------------------------------------------------------------------
* Each Cpf swaps between (INP, OUTP) and (INN, OUTN) in step with the input
* chopper, so it returns Cpf (G - 1) Vd to the input side that Cin draws
* Cin Vd from. Cpf is drawn as Cfb's twin, so their ratio holds over the
* corners, and returns about 95 % of that charge. The rest, with the
* electrode's 2.4 ms, sets how long the output still moves after wake-up.
* A Cpf of 257 fF overshot and made the input impedance negative. Both phases
* are low in HOLD, so the loop is off until release.

.subckt pfl OUTP OUTN INP INN PG1 PG2 HOLD VCM VSS

* positive-feedback capacitors, 240 fF
XCPF1  CA1  CB1  cap_cmim w=12.65u l=12.65u
XCPF2  CA2  CB2  cap_cmim w=12.65u l=12.65u

* Cpf1 input side
* elt a=2 l=0.13 c=0 form=ps  inputs near VCM
XM1 INP PG1 CA1 VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* elt a=2 l=0.13 c=0 form=ps  matched to XM1
XM2 INN PG2 CA1 VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u

* Cpf1 output side
* elt a=2 l=0.3 c=0 form=ps  outputs reach 0.6 V
XM3 OUTP PG1 CB1 VSS sg13_lv_nmos w=8.5458u l=0.3u ad=4.0000p as=4.0000p pd=8.0000u ps=13.1210u
* elt a=2 l=0.3 c=0 form=ps  matched to XM3
XM4 OUTN PG2 CB1 VSS sg13_lv_nmos w=8.5458u l=0.3u ad=4.0000p as=4.0000p pd=8.0000u ps=13.1210u

* Cpf2 input side
* elt a=2 l=0.13 c=0 form=ps  matched to XM1
XM5 INN PG1 CA2 VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* elt a=2 l=0.13 c=0 form=ps  matched to XM1
XM6 INP PG2 CA2 VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u

* Cpf2 output side
* elt a=2 l=0.3 c=0 form=ps  matched to XM3
XM7 OUTN PG1 CB2 VSS sg13_lv_nmos w=8.5458u l=0.3u ad=4.0000p as=4.0000p pd=8.0000u ps=13.1210u
* elt a=2 l=0.3 c=0 form=ps  matched to XM3
XM8 OUTP PG2 CB2 VSS sg13_lv_nmos w=8.5458u l=0.3u ad=4.0000p as=4.0000p pd=8.0000u ps=13.1210u

* hold clamp to VCM
* elt a=2 l=0.13 c=0 form=ps  CA1 to VCM
XM9 CA1 HOLD VCM VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* elt a=2 l=0.13 c=0 form=ps  CA2 to VCM
XM10 CA2 HOLD VCM VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* The output-side clamps are stacks of three. In power-down HOLD sinks to
* VSS, and single off ELTs let 7.8 nA from VCM into CB1, CB2 and on through
* the OTA to VSS at the fast corner and 70 C. With the stacks VCM gives 1.7 nA.
* elt a=0.85 l=0.13 c=0 form=inner  CB1 to VCM
XM11A CB1 HOLD CLAMP_1A VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner
XM11B CLAMP_1A HOLD CLAMP_1B VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner
XM11C CLAMP_1B HOLD VCM VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner  CB2 to VCM
XM12A CB2 HOLD CLAMP_2A VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner
XM12B CLAMP_2A HOLD CLAMP_2B VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner
XM12C CLAMP_2B HOLD VCM VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u

* bottom plates and wires, estimated
CBB1  CB1  VSS  5f
CBB2  CB2  VSS  5f
CWA1  CA1  VSS  10f
CWA2  CA2  VSS  10f

.ends pfl
