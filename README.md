# fescue-sizer

fescue-sizer sizes, simulates, lays out and signs off two blocks on the sky130A kit. They are
`ffota`, a fully differential OTA compensated by a Gm feedforward branch, and `ffbias`, the
beta-multiplier bias cell that feeds it. The tool takes `ffbias` from its spec file through its
netlist and layout to `signoff`, writes the gm/ID device tables from ngspice sweeps, and gives the
OTA's hand figures from the article's pole-zero conditions with the input device read from those
tables. `size` turns the hand figures into the OTA's transistor netlist through the article's
closure loop on the operating point, and draws Rc at the kit width whose two sides match
within the spec's sigma. `layout` draws the OTA from its size record, and the OTA's op, start-up,
loop, noise, pz, CMFB loop, margins, CMRR, PSRR, offset, step and swing benches run on the
schematic and on the extracted netlist. `views` writes each block's LEF; the Verilog-A model and
the datasheets come in a later step.

## What it needs

- Python 3.11. `make` installs numpy, scipy, sympy, jinja2, spicelib and pytest into `.venv`.
- ngspice 45, Magic 8.3 and netgen on PATH.
- The sky130A kit under `$PDK_ROOT`.
- The `signoff` command, which judges what the project builds.

The last line of `signoff run` is the verdict.

| Last line | Meaning |
|---|---|
| SIGNOFF PASS | every check passed, and only this is signed off |
| SIGNOFF OPEN | every check that failed stands on signoff/pending, exit 0 |
| SIGNOFF FAIL, SIGNOFF ERROR | a check failed that is not pending, or a configuration can't be read |

## Set-up on a fresh machine

```
make          # installs into .venv, then the ffbias flow (netlist, layout, signoff), the device tables, the hand figures and the OTA's netlist and layout
make test     # what CI runs
```

`make test` builds the device tables that hand and size read (nfet_01v8_lvt and nfet_01v8 at
five corners, pfet_01v8_lvt at tt), runs pytest, builds the netlists, the layouts and the hand
figures from source, and runs
`signoff run signoff/ffbias.toml` and `signoff run signoff/ffota.toml`. It then runs the step,
pz, swing and margins benches, which no row reads, on the extracted OTA at tt (`make extracted`).
It ends with a table of the signoff runs and their times, the summary of those benches, the wall
time and signoff/pending. CI calls it through `.ci/run`.

## Commands

```
fescue-sizer lut --device nfet_01v8 --corner ss      # one device table, build/lut/nfet_01v8-ss.npz
fescue-sizer lut --device all --corner all --jobs 2 # every table, two ngspice runs at a time
fescue-sizer lookup --device nfet_01v8 --corner ss --l 0.5 --vgs 0.7   # gm/ID, gm/gds, Cgg, fT
fescue-sizer hand spec/ffota.toml   # pole-zero sizing, also writes build/hand/ffota.json
fescue-sizer hand --example         # the article's worked case, section 5
fescue-sizer size ffota             # cells/ffota.spice and build/size/ffota.json, five closure passes
fescue-sizer size ffbias            # cells/ffbias.spice
fescue-sizer sim ffota --corners tt,ss,ff,sf,fs --mc 30 --seed 7   # every bench, build/sim/ffota/summary.md
fescue-sizer sim ffota --extracted --benches pz,step --corners tt,ss   # some benches on the extracted netlist
fescue-sizer layout ffbias          # writes layout/ffbias.tcl and build/gds/ffbias.gds
fescue-sizer layout ffota           # writes layout/ffota.tcl and build/gds/ffota.gds
fescue-sizer guardring ffota        # the tap rings of build/gds/ffota.gds round the input pair and M7 (--gds PATH)
fescue-sizer wiring ffota           # cells/ffota-wiring.toml from the last extracted netlist, for size ffota --wiring
fescue-sizer views ffota            # lef/ffota.lef from build/gds/ffota.gds through Magic (views ffbias likewise)
fescue-sizer signoff NAME           # builds the GDS, then runs signoff run signoff/NAME.toml
```

`make benchmark` prints the model loads, points and seconds of one table, and the time of
`size ffota`, each on one core.
`python -m fescue_sizer.lut.resistors` prints the kit's declared resistor temperature
coefficients beside what ngspice applies.

While designing, `signoff sim signoff/ffbias.toml iout --schematic` prints what one bench prints
on the schematic, at every corner. `fescue-sizer sim NAME` hands every bench of the cell to
`signoff sim` on the schematic (`--extracted` for the extracted netlists), reads each run's
figures, stops on a run that printed none, and writes build/sim/NAME/results.csv and summary.md.
Neither is a sign-off.

`make crossings` runs the OTA at the crossings of the specification's rules, outside CI: slow and
cold, fast and hot, and the passives against the transistors, from `signoff/ffota-crossings.toml`.
It writes a copy of ffota for -40, 27 and 125 C with Rc at the resistance that the kit declares
there (`python -m fescue_sizer.crossings write`), runs op, loop and cmloop on each, and then
checks that every run simulated the scaled Rc (`python -m fescue_sizer.crossings check`).
`JOBS=7` gives it more cores than the default two.

## When a command stops

- Bad input stops a command with one line that starts `fescue-sizer: error:`, names the file,
  key or tool at fault, and exits 2. A missing spec, a key that is missing, not a number or not
  finite, an unknown device, corner or kit, a device table whose record names another device
  or corner, and a tool missing from PATH all stop this way.
- A number outside what the kit and the device tables cover stops where it is read: a
  temperature outside -40 to 125 C, a voltage outside 0 to 1.8 V or the table's axis, a gm/ID
  at or above q/kT, a core count above the cores the process may use. So does a list with an
  empty name, such as `--corners ''` or `tt,,ss`.
- A file that is not text (random bytes, a NUL, bad UTF-8), and a netlist or run log cut short
  before its end, stop the command with one line that names the file.
- `size ffota` checks every key of spec/ffota.toml before its first ngspice run.
- Every result file (the netlist, the layout Tcl and GDS, build/hand/ffota.json and the device
  tables) is written under a temporary name and renamed over the old one. A run that stops
  leaves the earlier file as it was, and the next run of a device table removes the `.part` file
  that a killed run left.
- Ctrl-C, TERM or HUP ends the ngspice children of `lut`, writes no table after the signal and
  exits with 128 plus the signal's number.
- `sim` writes its runs, results.csv and summary.md beside the earlier ones, under names ending
  in `.new`, and renames them over the earlier set only when every run is read. Ctrl-C, TERM or
  HUP ends `signoff sim` and every ngspice under it, removes the `.new` set and leaves the earlier
  set as it was. A run that fails keeps its `.new` set, since its message names a log there, and
  the next run removes it.
- Two `lut` runs of one table into one folder cannot run together. The second stops at once.

## Project layout

| Folder | What it holds |
|---|---|
| src/fescue_sizer/ | the tool: command line, spec reading, netlist and layout generators |
| spec/ | each block's sizes and device choices, and the device-table grids |
| cells/ | netlists written from spec/ by the generators |
| layout/ | Magic Tcl written by `fescue-sizer layout` |
| lef/ | the blocks' LEF abstracts, written by `fescue-sizer views` |
| benches/ | the ngspice decks that signoff runs, one folder a block |
| signoff/ | signoff configurations, the locked limits files and the pending list |
| doc/ | design notes and the design review |
| tests/ | pytest, with test inputs we write in cases/ and files taken from elsewhere in fixtures/ |
| .ci/ | `run`, the CI entry |
| build/ | GDS, simulation runs and signoff reports, never committed |
