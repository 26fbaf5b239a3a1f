# ffota, the OTA

## Design

ffota is a fully differential two-stage OTA compensated by a Gm feedforward branch, after the
article "Design of a two-stage op amp with Gm feedforward compensation". The main path runs
through Gm1, the internal node (Ro1, Co1), Gm2 and the output node (RL, CL). The feedforward
path runs from the input through the high-pass Cc, Rc into Gmc, which drives the output. The
internal node is the dominant pole, Rc Cc = Ro1 Co1 cancels the feedforward pole with the first
zero, and the second zero wz2 = Gm1 Gm2 / (Gmc Co1) cancels the output pole (the article,
sections 3 and 4.3).

At this step the hand figures exist, with the input device read from the device tables
(`doc/lut.md`). The sizing, the netlist, the layout and the benches come in later steps, and
every OTA row stands on `signoff/pending`.

## Hand figures

`fescue-sizer hand spec/ffota.toml` takes the targets and estimates in `spec/ffota.toml` and
works in this order.

- CL_eff is the 1 pF load plus the output's own capacitance, the opposite input's Cgg at its
  worst corner, the Cc branch and the input route (design review, finding R1).
- The opposite input's Cgg comes from the device tables. The nfet_01v8_lvt input device gets
  its W from gm/ID = 15 at L = 0.5 um, tt 27 C and 100 uA (Gm1 / 15). Its Cgg is then read at
  the same 100 uA at five corners and three temperatures, at VDS 0.7 V and VSB 0.45 V, and the
  largest is taken.
- Gmc comes from fu at the worst corner, Gmc = 2 pi fu CL_eff, divided by the worst-over-typical
  ratio to give the typical Gmc.
- wpL = 1/(RL CL_eff) from the target RL, then wpo from A0 = Gmc RL wpL / wpo.
- Co1 comes from the zero condition wz2 = wpL. Cx is what Co1 needs beyond the parasitic
  estimate, drawn to a 10 fF step.
- Ro1 = 1/(wpo Co1) and Rc = Ro1 Co1 / Cc.
- Gmc from the zero condition is worked again from the drawn Co1 and printed beside Gmc from fu.
  The command stops when they differ by more than 2 % (finding R7).

The figures of spec/ffota.toml, from `fescue-sizer hand spec/ffota.toml` at this step:

| Figure | Value |
|---|---|
| Gm1, Gm2 | 1.5 mS, 1.4 mS |
| Gmc from fu, from the zero condition | 4.02 mS, 4.01 mS |
| Ro1, Co1, Cx | 79 kOhm, 2.75 pF, 2.15 pF |
| Input device, its largest Cgg | W 27.8 um, L 0.5 um, 83 fF at ff -40 C |
| RL, CL_eff | 3.8 kOhm, 1.38 pF |
| Rc, Cc | 217 kOhm, 1 pF |
| A0 | 630 V/V, 56.0 dB |

| Pole or zero | Frequency |
|---|---|
| fpo | 733 kHz |
| fpL | 30.3 MHz |
| fc | 733 kHz |
| fz1 | 733 kHz |
| fz2 | 30.2 MHz |
| fu (typical) | 462 MHz |

- The supply current is 1.20 mA at the typical IBIAS and 1.72 mA at the worst, scaled by the
  IBIAS ratio of 1.43 measured on ffbias (finding R2). The row allows 3 mA.
- Rc is a res_xhigh_po, whose temperature coefficient ngspice does not apply (finding R3). hand
  reads the declared coefficient from the kit's model card (tc1 -2.47e-3 /K, tc2 2.7e-6 /K2,
  tnom 25 C) through `fescue_sizer.lut.resistors`. With it, Rc Cc is 1.17 Ro1 Co1 at -40 C and 0.78 Ro1 Co1 at 125 C. The
  article's section 6.5 finds 0.4 to 2.5 times Ro1 Co1 costs or gains a dB or two and a few
  degrees, so we keep the nominal condition and carry the spread into the datasheet.

The Co1 parasitic and the worst-over-typical Gmc are still hand estimates, each with its source
in the spec file. The sizing step replaces them with the sized devices' table figures.

The first cut of the plan took the input device at about 100/0.5 and its Cgg at 0.25 pF, which
gave CL_eff 1.55 pF. The tables put gm/ID = 15 at 3.6 uA/um, so 100 uA needs 27.8 um, and its
largest Cgg is 83 fF. CL_eff falls to 1.38 pF and the typical Gmc to 4.02 mS. Co1 does not
depend on CL_eff, because Gmc and wpL scale against each other in the zero condition.

## The article's case

`fescue-sizer hand --example` runs the article's section 5: Gm1 6.25 mS, Gm2 21 mS, Co1 0.5 pF,
CL 1 pF, fpo 100 MHz and fpL 666 MHz. It prints Gmc 62.8 mS from fu and 62.7 mS from the zero
condition, Ro1 3.18 kOhm (the article rounds to 3.2 kOhm), RL 239 Ohm and A0 of 99.8 V/V.

## How the equations are proved

| Proof | Test | What it shows |
|---|---|---|
| Algebra | `tests/test_hand.py`, sympy | The transfer function solved from the nodal equations of the small-signal model equals the article's. Under Rc Cc = Ro1 Co1 its numerator has the roots 1/(Ro1 Co1) and Gm1 Gm2 / (Gmc Co1). With wz2 = wpL it reduces to A0 / (1 + s/wpo) with A0 = Gmc RL wpL / wpo. |
| Simulation | `tests/test_hand.py`, ngspice .pz | A macromodel of ideal G, R and C elements built from the hand figures has every pole and zero within 2 % of the hand table, for the article's case and for spec/ffota.toml. |
| Rc opened | `test_rc_open_keeps_fu_and_phase_so_lvs_must_catch_it` | With Rc open the feedforward still passes through Cc, so fu and the phase at fu stay put (finding R8). The "Rc opened" fault is therefore left to LVS. |
| CL for Co1 | the `cl_for_co1` fault in `signoff/ffota.toml` | A patch that puts CL in place of Co1 in the zero condition gives 31.4 mS from the zero condition against 62.8 mS from fu on the article's case, and the article-case test fails. |
