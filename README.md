# Inspilo

Inspilo is an analog hard macro for IHP SG13G2 that picks the 1.00 MHz pilot tone out of a
monitor-photodiode current. It is a current-mode band-pass filter with Q = 1, built from one
extra-X current-controlled conveyor (EX-CCCII) and two equal grounded cap_cmim capacitors, and
every part is trimmed in production to f0 = 1.00 MHz. The macro runs from the 3.3 V analog
supply (3.0 to 3.6 V) over -40 to 85 C and uses sg13_hv MOS only.

The conveyor and biquad follow M. Kumngern, F. Khateb, T. Kulej and S. Tooprakai,
"Current-Mode Active Filter Using EX-CCCII", Electronics 13 (2024) 2059, sections 2.1 and 2.2.

## Block diagram

```
   IREF (PTAT, 1 uA)   D0..D4
        |                |
   +----v----------------v----+  ISET                          +--------+
   | tdac: base + 5-bit DAC   |------------------+            |  vmid  |  9/20 VDD divider in
   |       LPO and BPO sinks  |---+ IB1 IB2      |            +---+----+  two RC sections
   +--------------------------+   |              |                |
                                  |        +-----v----------------v-----+
   photodiode ---> IIN (node B) ---------->| X2         exccii        Y |
   2 pF, 10 MOhm                  |        | Z1P     X1   Z1N   Z2N     |--- node A
                                  |        | Z1L               Z2P      |
                                  |        +--+-----------------+-------+
                                  |           |                 |
                                  +------> +--v--+           +--v--+
                                           | iout|           | iout|
                                           +--+--+           +--+--+
                                              LPO               BPO
   cfilt: C1 on node A, C2 on node B (28.4 pF each)
```

The DAC sets ISET = (60 + code) (IREF + ISHARE) / 27, where ISHARE, about IREF / 10 at 27 C, is the
IREF diode's VGS forced across an rppd resistor and does not scale with absolute temperature. It
offsets the followers' own temperature law, so that the code trimmed at 27 C holds f0 from -40 to
85 C. One code is 1.1 to 1.7 % of ISET and moves f0 by 0.96 to 1.30 % at the codes that the trim
bench keeps (extracted core, the run named under Results), so the trim leaves a part within half
of that of its aim.

Node A holds x1, C1 and the z1- and z2- outputs, so it integrates the x2 current. Node B is
the input pin and holds x2, C2, the photodiode and the z1+ output. The x2 current is the
band-pass response and the x1 current the low-pass response. A z+ output draws its x current
from its node and a z- output returns it. BPO carries a 0.9 copy of the x2 current and LPO a
copy of the x1 current, each on a pedestal (4 uA on BPO, 6 uA on LPO at 27 C) so that the
output mirror never runs dry.

| block | source | what it is |
|---|---|---|
| exccii | `xschem/exccii.sch`, drawn by `layout/exccii.tcl` | M1 to M6 translinear follower (M1 to M3 at L = 2 um and as deep in moderate inversion as M4 to M6, so that Rx1 is even in the input DC, PMOS wells on Y) in common centroid, M1 to M3 drain cascodes on the mid-rail tap at 0.85 VDD, cascoded z copies, cascode bias fed ISET/8 through replica cascodes on long triode devices, ISET receiver gates filtered to VDD (544 kOhm, 1.0 pF) |
| tdac | `xschem/tdac.sch`, drawn by `layout/tdac.tcl` | IREF diode with rhigh and cap_cmim gate filter, a share of ISET from the IREF diode's VGS forced across rppd by a small loop, 27-finger IREF diode, 60-unit base plus a 5-bit current-steering DAC of the same unit, pedestal sinks |
| cfilt | `xschem/cfilt.sch`, drawn by `layout/cfilt.tcl` | C1 and C2 as four cap_cmim units each in an ABBA / BAAB common centroid |
| vmid | `xschem/vmid.sch` | rhigh divider at 9/20 of VDD, 327 kOhm Thevenin, in two RC sections on 13 cap_cmim units, its upper tap (0.85 VDD) biasing exccii's drain cascodes |
| iout | `xschem/iout.sch`, typed out by `xschem/gen/iout.py` | common-gate input held near 1.5 V into a cascoded PMOS mirror |
| inspilo | `spice/inspilo.spice` | top level, with the estimated wire load of each net |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V analog supply |
| IIN | input | photodiode anode, pilot current with at most 1 uA of residual DC |
| IREF | input | 1.00 uA at 27 C, proportional to absolute temperature |
| D0 to D4 | input | trim code, static 3.3 V CMOS levels, D4 the MSB |
| BPO | output | band-pass current into the next stage (10 kOhm in the benches) |
| LPO | output | low-pass current, read by the production trim |

## Production trim

The trim (`inspilo/trim.py`) applies a 1.00 MHz tone of 0.5 uA peak on 0.7 uA DC, where f0 lies
midway between 0 and 1 uA of residual DC. It records the input and the LPO current for each code
it asks for, fits the LP phase of each record and searches the codes for -90 degrees less the
nominal lag from x1 to the LPO pin. It reads both end codes first and stops when they do not
bracket the target, so it never clamps to an end code. After the bisection it also reads the code
on each side of the final pair, and it refuses a part whose phase does not rise with the code over
every code it has read. Each phase is taken within 180 degrees of the target, so a reading just
past -180 degrees is not mistaken for one near +180.

The tester's source must present 2.0 pF at IIN, as the photodiode does, and LPO is read into
1 kOhm with 2 pF, the tester's own resistor and capacitance, which follow neither the chip's
process nor its temperature. Without `--lag-deg` the trim aims 6.03 degrees below -90, the lag
from x1 to the LPO pin into that tester load as the trim bench measured it at tt on the extracted
core. The lag moves a little with the code: the run named under Results measures 5.99 degrees at
tt, 5.80 at ss_cold and 6.23 at ff_hot, at the codes it keeps. A lag outside 0 to 20 degrees is
refused.
To trim a part from recorded files, run

```
python3 -m inspilo.trim RECORD_DIR
```

where `RECORD_DIR` holds one comma-separated file `code_NN.csv` for each code that the trim asks
for, with the header `time_s,iin_a,lpo_a` and `#` for comment lines.

| column | unit | sign and content |
|---|---|---|
| time_s | s | sample time, strictly increasing |
| iin_a | A | current of the tester's source ahead of the 2.0 pF that it presents, not the current at the pin, the tone on its DC (positive, 0.7 uA) |
| lpo_a | A | current out of LPO into the tester's input (positive, about 6 uA of pedestal) |

A record needs at least 64 samples over at least two tone periods (2 us). Both channels must be
sampled at the same instants. A skew between them adds to the lag: if LPO is sampled a time t
after the input, add 360 degrees x 1 MHz x t (0.36 degrees per ns) to `--lag-deg`.

| exit status | meaning |
|---|---|
| 0 | trimmed, the code is printed |
| 2 | bad command line, including a lag outside 0 to 20 degrees |
| 3 | a record or the record folder is missing or garbled, the input shows no tone, or the end codes read about 180 degrees from where any code can put LPO, so a tester channel is inverted (the message names it): retest the part |
| 4 | part refused: no code brackets the target, the phase does not rise with the code, or LPO shows no tone |

f0 is read at the peak of the BPO response, and Q is f0 divided by the -3 dB bandwidth of BPO
(`inspilo/measure.py`). A pole fit of the complex response reads 1.5 to 3 % higher on the macro.

## Results

The figures below come from one `signoff run signoff/inspilo.toml` on a clean clone, the run in the
`.ci/run` made on 2026-12-25 on commit 7fa2e80, whose circuits, layouts and benches this tree holds
unchanged. It ran at tt, ss_cold and ff_hot, with exccii, tdac and cfilt as their extracted layouts
(capacitance only, the layout keys of the three blocks in `signoff/inspilo.toml`), vmid and iout as
schematics with the kit's junction areas, and the top level's estimated wire loads. Where a bench
reports several values, every one is judged. A part is trimmed once, at 27 C and 3.3 V, and the
trim rows judge that code at the corner's own temperature and supply with -1, 0 and +1 uA of input
DC. The datasheet (`doc/datasheet.md`) gives the same figures.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| f0_trimmed (kHz) | 970 to 1030 | 997.2, 993.5, 997.0 | 978.6, 975.7, 980.3 | 1002.5, 999.1, 1002.8 | met |
| f0_field, own row (kHz), 27 points | 970 to 1030 | 981.6 to 1007.2 | 975.7 to 1002.8 | 985.8 to 1020.0 | met |
| f0_field_half_code_low, own row (kHz) | at least 970 | 980.6 | 975.3 | 979.8 | met |
| f0_field_half_code_high, own row (kHz) | at most 1030 | 1017.5 | 1012.1 | 1027.1 | met |
| range_low, f0 at code 2 (kHz) | at most 1000 | 870.6 | 775.7 | 974.5 | met |
| range_high, f0 at code 29 (kHz) | at least 1000 | 1165.9 | 1032.2 | 1307.9 | met |
| q_trimmed | 0.9 to 1.1 | 1.002, 0.995, 0.997 | 0.995, 0.989, 0.992 | 1.012, 1.005, 1.008 | met |
| q_field, own row, 27 points | 0.9 to 1.1 | 0.994 to 1.009 | 0.987 to 0.998 | 1.003 to 1.023 | met |
| q_trimmed_mismatch, 20 samples at tt | 0.9 to 1.1 | 0.944 to 1.084 | | | met |
| thd_lp, +1 uA and -1 uA DC (%) | at most 1 | 0.21, 0.14 | 0.23, 0.11 | 0.23, 0.14 | met |
| psr, input-referred (nA peak) | at most 50 | 2.46 | 1.93 | 3.60 | met |
| psr_mismatch, own row, 5 samples at tt (nA) | at most 50 | 2.48 to 2.91 | | | met |
| noise, 10 kHz to 3 MHz (nA rms) | at most 15 | 8.10 | 7.44 | 8.46 | met |
| idd (uA) | at most 100 | 67.3 | | | met |
| pilot_tt (dB) | -1 to +1 | -0.12 | | | met |
| pilot (dB) | -2 to +1 | -0.12 | -0.20 | -0.42 | met |
| step_ringing | at most 1 | 0.018 | 0.020 | 0.016 | met |
| model_f0 (%) | at most 2 | 0.93 | 0.82 | 1.08 | met |
| margin, own row (V) | at least 0.05 | 0.087 | 0.079 | 0.052 | met, also at both ends of temperature and supply |
| startup_vmid, own row | 0.44 to 0.46 | 0.450 | 0.447 | 0.450 | met, at 0 and +-1 uA, also at ff, -40 C, 3.6 V |
| f0_trimmed_fine, stretch (kHz) | 985 to 1015 | met | 975.7 | met | missed at ss_cold |
| dynamic_range, stretch (dB) | at least 45 | 44.84 | 45.58 | 44.47 | missed at tt and ff_hot |

The f0 rows list -1, 0 and +1 uA of net DC into IIN, where the photodiode's shunt current is
counted. The two half-code rows scale the field to a part that the trim leaves half a code below
or above its aim, by the part's own residual and the step between the final pair, so they hold
whichever way a part rounds. The production trim chose codes 13, 23 and 4, with residuals of
-0.46, -0.44 and -0.05 %, and measured 5.99, 5.80 and 6.23 degrees of lag into the tester load.
The kept code lay 0.53, 0.50 and 0.05 degrees from the target and the other code of the final
pair 0.75, 0.60 and 1.44 degrees, and one code moved f0 by 1.12, 0.96 and 1.30 %. Over the 20
mismatch samples at tt the trim chose codes 9 to 18. Untrimmed, mid code (16) gives 1027.7 kHz
at tt, 912.3 kHz at ss_cold and 1151.8 kHz at ff_hot (range bench, extracted core).

The psr bench prints, beside the whole macro, the figure with the supply tone on each block's
supply alone and the others on a quiet supply. At tt that reads 5.44 nA for exccii, 0.18 nA for
tdac, 1.70 nA for vmid and 4.56 nA for iout, 11.9 nA in a straight sum against the budget of
25 nA, and the macro reads 2.46 nA. iout misses its own 4 nA aim by 0.6 nA.

A part is trimmed once, so f0 moves with temperature and supply afterwards. `make drift`
(`doc/drift.md`, extracted core, 0.7 uA of input DC) reads the 27 C code within -0.56 to
+0.40 % from -40 to 85 C and within -0.81 to +0.79 % from 3.0 to 3.6 V at every process corner.
The temperature term is held by the ISET share, and the supply term is left by the PMOS
followers (`doc/failures/follower-supply-term.md`). At each corner's own temperature and supply,
-1 and +1 uA raise f0 alike, by 0.3 to 0.5 % over 0 uA (f0_trimmed), because the NMOS and PMOS
followers sit at one inversion level (`doc/failures/trim-rounding-at-ss.md`).

On the extracted core ngspice often finds no operating point from zero when the input DC lies
between 0 and 0.4 uA. The trim and model benches therefore seed each deck with node sets from a
converged operating point. The node sets leave out the DAC's bit slices, whose levels follow the
code, so that one seed serves every code (`doc/failures/extracted-macro-operating-point.md`).

`doc/crossings.md` holds every block bench at the crossings of process, supply, temperature and
passives, made by `make crossings` on the blocks before the ISET share and the follower
cascodes. The frequency response at tt in `doc/response.png` is from the first cut.

These figures are not a sign-off. Every row of the specification that is not met, and every part
that it asks for and that is not built, is listed in `signoff/pending`, which CI prints. vmid, iout
and the top level are not drawn. The specification asks for the EX-CCCII, the DAC array and both
capacitors to be drawn and extracted and for nothing more, so these three stay schematics (with
the kit's junction areas and the top level's estimated wire loads) and are not on the pending
list.

## Model

`model/inspilo.va` is a Verilog-A model of the macro at its pins, for OpenVAF (`make model`
compiles it into `build/inspilo.osdi`). Each x terminal is a conductance with a parallel
capacitance to the mid-rail, each z output a copy of its x current with a gain and one pole,
ISET follows the DAC's fitted base and bit weights, and C1 and C2 are the cfilt values. Rx,
the copy gains and their poles depend on ISET through quadratics in ln ISET through codes 0, 16
and 31. The model bench (`benches/model_bench.py`) runs the exccii, tdac and cfilt block benches
at its corner on the netlists that the sign-off gives, fits the parameters
(`inspilo/model_fit.py`), adds the top level's wire loads on node A, IIN, VMID and the pins, and
sweeps the model and the transistor macro at code 16 with no input DC. The model has no DC
shift of Rx, so the comparison is made where the x terminals carry no DC. The planted fault
`tests/faults/code_pins_swapped.patch` crosses D3 and D4 at the top level, which the block
benches can't see, and model_f0 reads 10.5 % at tt with it (10.2 to 10.7 % at the three corners,
model against the extracted core, in the run named under Results).

## Layout

exccii, tdac and cfilt are drawn by Magic scripts under `layout/` from the kit's device
generators, and each has a sign-off configuration of kind analog of its own
(`signoff/exccii.toml`, `signoff/tdac.toml`, `signoff/cfilt.toml`). Each must pass DRC and LVS,
holds one row from its block bench on the extracted netlist (Rx1 over Rx2, DNL, C1 over C2), and
runs the project's measurements of LU.b and the wide-line spacing rules
(`scripts/rule_lu_b.py`, `scripts/rule_wide_space.py`). The drawn blocks are shown in
`doc/exccii_layout.png`, `doc/tdac_layout.png` and `doc/cfilt_layout.png`.

The sizes are the bounding boxes of the GDS that the run named under Results drew.

| block | size (um) | notes |
|---|---|---|
| exccii | 186.8 x 65.0 | M1 to M3 (3.5 um units) and M4 to M6 (1.5 um units) as 14 : 26 : 32 half units in point-symmetric arrays with a dummy row outside each outer row, the PMOS followers in their own well on Y, a substrate ring around the NMOS, a VSS Metal4 plate over the followers, buses and sensing lines, end dummies on every sense mirror row with its diode in the middle, the pins of node A and node B together on the west edge (Z2N, Z1N, X1, Y, X2, Z1P), then VSS, Z1L and Z2P, the ISET gate filter on the east edge (eight 25 um rhigh strips in series over a 26 um cap_cmim, its bottom plate on VDD) with the ISET pin beside it, and nofill markers over the block |
| tdac | 281.6 x 221.5 | 118 units (27 reference, 60 base, 31 bit) in one common-centroid array of two columns with dummies, the 120 pedestal units in a second array, switches and inverters along the top edge |
| cfilt | 290.8 x 171.6 | eight 68.7 um cap_cmim units in ABBA / BAAB, bottom plates on one Metal5 sheet |

## Running it

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI,
OpenVAF, xschem, Magic, GNU make, Python 3 with the klayout module and the project's sign-off command
`signoff`. Only the last line of
a `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that everything that failed is
on the pending list.

| command | what it does |
|---|---|
| `make demo` | installs the Python packages, netlists the leaves and plots the BPO and LPO responses at tt to `build/response.png` |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/inspilo.osdi` |
| `make extracted` | extracts the drawn blocks through the sign-off into `build/extracted/` |
| `make drift` | f0 of the code trimmed at 27 C and 3.3 V over -40, 27 and 85 C and 3.0, 3.3 and 3.6 V at every process corner, on the extracted core, into `doc/drift.md` |
| `make inversion` | gm UT / I, gms UT / I and overdrive of every follower, cascode and sensing-line device at tt and ss_cold, into `doc/inversion.md` |
| `make model-records` | the trim over all 32 codes and f0 of the 27 C code from -40 to 85 C in 5 C steps, on the model, into `doc/model_records.md` |
| `make datasheet` | the datasheet's plots from the extracted core and the model records |
| `make schematic-png` | prints `xschem/exccii.sch` to `doc/exccii_schematic.png` (needs Debian's xvfb and xauth) |
| `make layout` | draws exccii, tdac and cfilt with Magic from `layout/*.tcl` into `build/layout/` |
| `make crossings` | runs every block bench at the crossings and writes `doc/crossings.md` |
| `make test` | installs the Python packages, netlists the leaves, draws the layouts, checks the junction areas that ngspice sees, runs the tests, then `signoff run` on each configuration in `signoff/` |

`make test` is over its 45-minute aim on 8 cores: the clean-clone `.ci/run` named under Results
passed in 92 minutes with an empty HOME, of which the specification rows of
`signoff/inspilo.toml` took 79.8, most of it the start-up bench (three 150 us power-ups a corner,
39 minutes at ss_cold on the extracted core against its 45-minute time-out) and the trim bench,
whose three corners judge 27 points of the field each.
While you design, run one bench at one corner
with `signoff sim signoff/inspilo.toml BENCH --corner tt`. The benches are in `benches/`, each
a plain ngspice deck that prints `name = number`. The trim bench (`benches/trim_bench.py`) runs
the production trim on the transistor-level macro through the sign-off's netlist. After you edit
`xschem/gen/iout.py`, run `make schematics` to type out the iout schematic again.

## Design records

`doc/design_review.rst` keeps the faults that the reviews and the first simulations found, with
their fixes and the runs that cover them. `doc/failures/` has a short note for each design
failure met so far.
