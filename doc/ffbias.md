# ffbias, the bias cell

## Design

ffbias is a beta multiplier (constant-gm reference) with a start-up branch. It sources IBIAS,
20 uA nominal, into the OTA's NMOS diode. The netlist cells/ffbias.spice is written by
src/fescue_sizer/cells/ffbias.py from spec/ffbias.toml. A device of more than one unit is
repeated as separate instances, never given `m=`.

| Device | Type | W/L (um) | Units | Drain, gate, source | Role |
|---|---|---|---|---|---|
| M1 | nfet_01v8 | 5/1 | 1 | nbias, nbias, VSS | diode side of the pair |
| M2 | nfet_01v8 | 5/1 | 8 (K) | pbias, nbias, rtop | wide side of the pair |
| R1 | res_high_po_0p69 | l = 19.5 | 1 | rtop to VSS | sets the current |
| M3 | pfet_01v8_lvt | 4/2 | 1 | nbias, pbias, VDD | feeds M1 |
| M4 | pfet_01v8_lvt | 4/2 | 1 | pbias, pbias, VDD | mirror diode |
| M5 | pfet_01v8_lvt | 4/2 | 2 | IBIAS, pbias, VDD | output, twice the branch current |
| MS1 | nfet_01v8 | 2/0.5 | 1 | kick, nbias, VSS | senses that the cell runs |
| MS2 | pfet_01v8 | 1/20 | 1 | kick, nbias, VDD | long weak pull-up of kick |
| MS3 | nfet_01v8 | 0.5/2 | 1 | pbias, kick, nbias | injects current while kick is high |

NMOS bodies are on VSS and PMOS bodies on VDD. M3 and M4 force equal currents into M1 and M2,
and M2, eight times wider than M1, needs less gate drive for the same current. The difference in
gate-source voltage stands across R1, and that fixes the branch current. M5 copies it twice, so
IBIAS is twice the branch current.

## Ports

| Port | Use |
|---|---|
| VDD | 1.8 V supply |
| VSS | ground |
| IBIAS | output current, sourced into the OTA's NMOS diode, which holds the pin between 0.5 and 0.9 V |

| Internal net | What it is |
|---|---|
| nbias | gates of M1 and M2, and of MS1 and MS2 |
| pbias | gates of the PMOS mirror |
| rtop | sources of M2 and the top of R1 |
| kick | gate of the inject device MS3 |

The internal nets are labelled on metal 3 in the layout's top cell, so that a bench can probe
them on the extracted netlist as it does on the schematic.

## Normal operation

### The current equation

With equal currents I in M1 and M2 and R1 from rtop to VSS, the loop gives
VGS1 = VGS2 + I R. In strong inversion, with beta = mu Cox W/L of one unit,

    I = 2 / (beta R^2) * (1 - 1/sqrt(K))^2        gm1 = 2 (1 - 1/sqrt(K)) / R

In weak inversion the drain current is exponential in VGS, and

    I = n Ut ln(K) / R

for a pair whose sources sit on their bodies. M2's body is on VSS here, so its source voltage
I R acts through the body as well and the factor n drops out, giving I = Ut ln(K) / R. In both
limits gm is set by R alone, which is the point of the cell. The OTA's unity-gain frequency is
Gmc / CL (the article "Design of a two-stage op amp with Gm feedforward compensation", section
5.1), so a Gmc mirrored from this cell holds fu steady over temperature.

### K = 8 and moderate inversion

- With K = 8, (1 - 1/sqrt(K)) is 0.65 against 0.5 for K = 4, so more of the pair's gate drive
  stands across R1. A few millivolts of offset in the pair is then a smaller share of that
  voltage. A one-off schematic run at tt 27 C read 97 mV on rtop, against Ut ln 8 = 54 mV
  (hand figure) for a pair in weak inversion.
- At about 10 uA a branch, M1 (5/1) runs in moderate inversion and each M2 unit at an eighth of
  its current density, nearer weak inversion. There the current law moves from 1/(mu R^2)
  towards Ut/R, and the rise of IBIAS from tt 27 C to ff 125 C falls from the 2.2 of a K = 4
  strong-inversion cell towards 1.6 (design review, finding R2).
- nbias sits at 0.70 V at tt 27 C, and between 0.645 V (sf, 125 C) and 0.754 V (fs, -40 C)
  over the iout run below.
- L = 1 um keeps the pair's threshold away from short-channel effects, since M1 and M2 see
  different drain voltages.
- M2 is eight copies of M1, so the pair matches by construction and lays out as equal units.

### The resistor

R1 is res_high_po_0p69, l = 19.5 um. ngspice applies this device's temperature coefficient. It
does not apply one to res_xhigh_po, whose value is an expression, so an xhigh_po bias resistor
would be flat in simulation and far off in silicon (design review, finding R3). A one-off
schematic run read R1 at 9.71 kOhm at tt 27 C, 9.44 kOhm at -40 C and 10.28 kOhm at 125 C, and
at 27 C 10.88 kOhm at ss (res high) and 8.42 kOhm at ff (res low).

### The mirror

The PMOS mirror is pfet_01v8_lvt at L = 2 um. The long channel keeps IBIAS steady against the
pin voltage. In the iout run below IBIAS moves by 1.3 % between vload 0.5 and 0.9 V at tt 27 C.
The low threshold keeps the mirror's VSG, the drop from VDD to pbias, between 0.75 and 1.05 V
in that run, so M2's drain stays well above its source.

### Start-up

The loop also balances with no current at all, nbias at VSS and pbias at VDD.

- In that state nbias is low, so MS1 is off and MS2 pulls kick up to VDD.
- MS3 then conducts from pbias into nbias, which pulls pbias down and nbias up. The mirror and
  the pair turn on, and the loop carries itself to its operating point.
- Once the cell runs, nbias at about 0.7 V turns MS1 on. MS1 (2/0.5) outdrives the long MS2
  (1/20) and holds kick near VSS, which turns MS3 off.
- What stays is MS2's current through MS1. A one-off schematic operating-point run read it at
  2.5 nA (ss, -40 C) to 151 nA (ff, 125 C), with kick below 2.3 mV and MS3 below 1 pA.

## Results

The schematic figures come from `signoff sim signoff/ffbias.toml iout --schematic` and
`signoff sim signoff/ffbias.toml startup --schematic`. The extracted figures come from
`signoff run signoff/ffbias.toml` in the clean-clone CI run of this step (`bash .ci/run`, held to
two cores), on the netlist that Magic extracts with R and C from `build/gds/ffbias.gds`. Both
cover all five corners (tt, ss with res high, ff with res low, sf, fs), each at -40, 27 and
125 C and at vload 0.5 and 0.9 V, 30 runs a bench.

| Row or figure | Limit | Schematic | Extracted | Where (extracted) |
|---|---|---|---|---|
| IBIAS, typical | 20 uA nominal | 20.1 uA | | tt, 27 C |
| Current spread | 16 to 24 uA | 14.78 to 28.6 uA | 14.82 to 28.75 uA, missed | high at ff 125 C vload 0.5 V |
| IBIAS ratio, ff 125 C over tt 27 C | none (finding R2 plans for 1.6 to 2.2) | 1.42 | | |
| Bias supply current, IBIAS excluded | at most 150 uA | at most 28.5 uA | at most 28.6 uA, met | ff, 125 C, vload 0.5 V |
| Starts | at most 10 us | at most 0.058 us | at most 0.016 us, met | ss, 27 C, vload 0.9 V |
| Start-up time | at most 1 us | at most 0.058 us | at most 0.016 us, met | ss, 27 C, vload 0.9 V |
| Start-up branch static current | none | 2.5 to 151 nA (one-off run) | | ff, 125 C |

The one-off runs named above used decks that read device currents and the resistor on its own.
They were run once on the schematic and are not kept in benches/, because a deck that a row
names must print only currents and net voltages (design review, finding R5).

The extracted cell starts faster than the schematic. We read this as the wiring's capacitance
from the supply to nbias and pbias helping the ramp to kick the loop; no run has isolated it.

The crossing of passives against transistors (res high with fast devices, res low with slow
ones) has not been run. The corners set res with the process, so slow and cold and fast and hot
are inside the runs above.

## Layout

`fescue-sizer layout ffbias` writes `layout/ffbias.tcl` from `src/fescue_sizer/layout/ffbias.py`
and runs Magic on it. The kit's device generators draw every transistor and R1 as one-finger
cells without their own rings. Placement, wiring and rings are ours.

| Region | Contents |
|---|---|
| NMOS row | dummy, four M2 units, M1, four M2 units, dummy, then MS1 and MS3 |
| Below the NMOS row | R1, laid flat |
| P-tap ring | round the NMOS row and R1, tied to VSS |
| N-well with n-tap ring | MS2 on its own row, then dummy, M5, M3, M4, M5, dummy, tied to VDD |
| Right of the rings | metal 3 risers for rtop, kick, pbias and nbias |

- M1 sits at the centre of the K pair with four M2 units on each side, so the centroids of M1
  and M2 coincide. Every unit has its source on the left, so all units share one orientation.
- The dummies have their gates, sources and drains on the row's rail.
- Each row carries its nets on horizontal metal 2 tracks over the devices, one via on each
  source or drain stripe. Gates of the row's main net join on a metal 1 strip above the row.
- VDD, VSS and IBIAS are labelled ports on metal in the top cell. nbias, pbias, kick and rtop are
  labelled on their risers, so a bench probes them on the extracted netlist.

In the clean-clone CI run, DRC (Magic and KLayout) and LVS (Magic and netgen, 17 devices, 3
ports) passed and the area was 862 um2.

## The current spread row

The stretch row asks for IBIAS between 16 and 24 uA at every corner and temperature, a
max-to-min ratio of 1.5. The schematic gives 1.94, from 14.78 uA at ss -40 C to 28.6 uA at ff
125 C.

### What moves IBIAS

From the two current laws, for small changes,

    strong inversion   dI/I = -dmu/mu - 2 dR/R
    weak inversion     dI/I =  dT/T   -   dR/R

- Mobility falls with temperature, about as T^-1.5, so in strong inversion IBIAS rises as
  T^1.5 at a fixed R. In weak inversion it rises as T through Ut.
- R1 rises with temperature, which takes back part of that rise, twice over in strong inversion.
- R1's process spread enters squared in strong inversion and linearly in weak inversion.
  Mobility's own process spread adds to it in strong inversion.

A constant-gm cell holds gm = f(R), not the current. In strong inversion I = gm^2 / (2 beta),
which grows as mobility falls, and in weak inversion I = n Ut gm, which grows with T. So IBIAS
must rise with temperature, and holding IBIAS flat would make gm drift instead.

### Hand estimate

We take T from 233 K to 398 K (a factor of 1.71) and R1 from the one-off resistor run above.
These are hand estimates from the ideal laws.

| Case | Strong inversion | Weak inversion |
|---|---|---|
| Temperature alone, tt, R1 rising by 1.089 from -40 to 125 C | 1.71^1.5 / 1.089^2 = 1.88 | 1.71 / 1.089 = 1.57 |
| ss -40 C against ff 125 C, R1 10.58 against 8.91 kOhm | 2.23 x 1.187^2 = 3.14 | 1.71 x 1.187 = 2.03 |
| R1's process spread alone at 27 C, 10.88 against 8.42 kOhm | 1.29^2 = 1.67 | 1.29 |

Against a window of 1.5, temperature alone uses all of it in either limit, and the resistor's
process spread alone uses most of it. Together they give 2.03 to 3.14.

The estimates leave out M2's body effect, the mirror's unequal drain voltages and the kit's own
temperature laws, so they show the size of each term rather than predict the figure. The
schematic spread over temperature at tt is 1.40 (17.1 to 23.9 uA, inside the row), smaller than
either estimate. Over all corners it is 1.94, near the weak-inversion estimate. Five of the
seven misses are at ss and ff, where R1 sits at its ends. The other two are fs at 125 C, just
over 24 uA.

### What would reduce it

None of these fits in this cell.

- A trimmed resistor, which removes R1's process spread. It needs trim bits and a test step.
- A current derived from a bandgap voltage across a resistor. It removes the temperature term,
  keeps R1's spread unless the resistor is trimmed too, and gives up the constant gm.
- A zero-TC resistor made of two types with opposite coefficients. The negative one in this kit
  is res_xhigh_po, whose coefficient ngspice drops (finding R3), so the combination could not be
  simulated as built.

The specification lets a stretch row stand unmet at a release only after the analysis and three
recorded attempts show it out of reach. This note gives the analysis. No attempt is recorded
yet, so until then the row belongs on signoff/pending as `ffbias:spec:current_spread`, with
its best figure.

## Start-up branch removed

Our fault for this cell, `startup_removed` in `signoff/ffbias.toml`, patches the schematic and
layout generators to drop MS1 to MS3 and expects the row `starts` to fail. A cell without the
branch can still start in transient, because the supply ramp couples into nbias.

We tried it first on the schematic with `signoff sim signoff/ffbias.toml startup --schematic`,
on copies of the netlist.

| Removed | Result on the schematic |
|---|---|
| MS1, MS2 and MS3 | no start in 5 of 30 runs, all at -40 C (no t_start_us printed), and 16 us at ff -40 C and 13.5 us at sf 27 C, both at vload 0.5 V |
| MS3 only | starts in every run, at most 0.055 us |
| MS1 and MS3, MS2 kept | starts in every run, at most 0.048 us |
| MS2 and MS3, MS1 kept | no start in 5 of 30 runs |

On the extracted netlist, in the faults check of `signoff run signoff/ffbias.toml`, the cell
without MS1 to MS3 started at all 30 points, the slowest in 6.63 us, under the 10 us limit. The
fault is therefore not caught. It stays in as a listed miss on `signoff/pending`
(`ffbias:faults:startup_removed`), and the bench is not weakened to catch it.
