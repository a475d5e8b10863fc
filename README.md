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
   +----v----------------v----+  ISET = (36 + code) IREF/16   +--------+
   | tdac: base + 5-bit DAC   |------------------+            |  vmid  |  9/20 VDD divider,
   |       LPO and BPO sinks  |---+ IB1 IB2      |            +---+----+  60 pF cap_cmim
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

Node A holds x1, C1 and the z1- and z2- outputs, so it integrates the x2 current. Node B is
the input pin and holds x2, C2, the photodiode and the z1+ output. The x2 current is the
band-pass response and the x1 current the low-pass response. A z+ output draws its x current
from its node and a z- output returns it. BPO carries a 0.9 copy of the x2 current and LPO a
copy of the x1 current, each on a pedestal (4 uA on BPO, 6 uA on LPO at 27 C) so that the
output mirror never runs dry.

| block | source | what it is |
|---|---|---|
| exccii | `xschem/exccii.sch`, drawn by `layout/exccii.tcl` | M1 to M6 translinear follower (M1 to M3 at L = 2 um, PMOS wells on Y) in common centroid, cascoded z copies, cascode bias fed ISET/8 through replica cascodes on long triode devices |
| tdac | `xschem/tdac.sch`, typed out by `xschem/gen/tdac.py`, drawn by `layout/tdac.tcl` | IREF diode with rhigh and cap_cmim gate filter, 36-unit base plus a 5-bit current-steering DAC, pedestal sinks |
| cfilt | `xschem/cfilt.sch`, drawn by `layout/cfilt.tcl` | C1 and C2 as four cap_cmim units each in an ABBA / BAAB common centroid |
| vmid | `xschem/vmid.sch` | rhigh divider at 9/20 of VDD, 327 kOhm Thevenin, 60 pF |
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
1 kOhm with 2 pF. Without `--lag-deg` the trim aims 6.70 degrees below -90, which is the lag
measured into that tester load at tt by the trim bench on the extracted exccii and cfilt. A lag outside 0 to 20 degrees is refused.
To trim a part from recorded files, run

```
python3 -m inspilo.trim RECORD_DIR
```

where `RECORD_DIR` holds `code_NN.csv` files with the header `time_s,iin_a,lpo_a`.

| exit status | meaning |
|---|---|
| 0 | trimmed, the code is printed |
| 2 | bad command line, including a lag outside 0 to 20 degrees |
| 3 | a record or the record folder is missing or garbled, or the input shows no tone: retest the part |
| 4 | part refused: no code brackets the target, the phase does not rise with the code, or LPO shows no tone |

f0 is read at the peak of the BPO response, and Q is f0 divided by the -3 dB bandwidth of BPO
(`inspilo/measure.py`). A pole fit of the complex response reads 1.5 to 3 % higher on the macro.

## Results

The figures below come from `signoff sim signoff/inspilo.toml` runs of every bench at tt,
ss_cold and ff_hot (the 20-sample row from the clean-clone `make test`), on the view that the macro configuration gives each block: cfilt as its
extracted layout (capacitance only), exccii, tdac, vmid and iout as schematics with the kit's
junction areas, and the top level's estimated wire loads. exccii and tdac are drawn and pass their
own sign-off, but the macro runs their schematics, because ngspice finds no operating point at
some codes and corners with both extracted (`doc/failures/extracted-macro-operating-point.md`).
Where a bench reports several values, every one is judged. The trim rows are taken after the
production trim, with the part judged at -1, 0 and +1 uA of input DC.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| f0_trimmed (kHz) | 970 to 1030 | 986.5, 988.6, 996.9 | 984.4, 987.7, 997.2 | 982.3, 984.2, 992.5 | met |
| range_low, f0 at code 2 (kHz) | at most 1000 | 809.5 | 695.1 | 928.6 | met |
| range_high, f0 at code 29 (kHz) | at least 1000 | 1234.8 | 1053.5 | 1418.4 | met |
| q_trimmed | 0.9 to 1.1 | 0.998, 0.999, 1.007 | 0.989, 0.990, 1.000 | 1.011, 1.011, 1.019 | met |
| q_trimmed_mismatch, 20 samples at tt | 0.9 to 1.1 | 0.947 to 1.048 | | | met |
| thd_lp, +1 uA and -1 uA DC (%) | at most 1 | 0.28, 0.07 | 0.30, 0.08 | 0.30, 0.08 | met |
| psr, input-referred (nA peak) | at most 50 | 25.8 | 27.2 | 22.8 | met |
| noise, 10 kHz to 3 MHz (nA rms) | at most 15 | 8.18 | 7.47 | 8.52 | met |
| idd (uA) | at most 100 | 68.7 | | | met |
| pilot_tt (dB) | -1 to +1 | -0.09 | | | met |
| pilot (dB) | -2 to +1 | -0.09 | -0.25 | -0.54 | met |
| step_ringing | at most 1 | 0.020 | 0.021 | 0.018 | met |
| margin, own row (V) | at least 0.05 | 0.077 | 0.069 | 0.059 | met, also at both ends of temperature and supply |
| startup_vmid, own row | 0.44 to 0.46 | 0.450 | 0.446 | 0.450 | met, also at ff, -40 C, 3.6 V |
| f0_trimmed_fine, stretch (kHz) | 985 to 1015 | as f0_trimmed | | | missed at ss_cold and ff_hot |
| dynamic_range, stretch (dB) | at least 45 | 44.75 | 45.54 | 44.40 | missed at tt and ff_hot |
| model_f0 (%) | at most 2 | | | | not built, pending |

The benches that judge a trimmed part (psr, thd, noise, step, idd) first search for the code
whose band-pass peak lies nearest 1.00 MHz: 14 at tt, 24 or 25 at ss_cold and 5 or 6 at ff_hot.
The production trim chose 13, 24 and 5. It aims for the lag measured on the extracted exccii
(6.70 degrees), while the schematic core lags 6.0 to 6.4 degrees into the tester load, so on
these runs it trims about 1 % low. On the extracted exccii and cfilt, where the solver converged,
f0 after trim was 995.6 to 1005.8 kHz at tt and 994.2 to 1004.4 kHz at ff_hot, with Q 1.008 to
1.030 and a band-pass peak gain of 1.003 to 1.008, so the 13 : 16 branch ratio and the 0.9 BPO
copy were kept. Mid-code f0 before trim is 1039.4 kHz at tt, 889.0 kHz at ss_cold and 1193.3
kHz at ff_hot (range bench).

The drift of the 27 C code over temperature was measured on the first cut only: code 14 gave
969.0 kHz at -40 C, 1003.4 kHz at 27 C and 1018.9 kHz at 85 C (`make drift`, tt, 3.3 V,
schematic), -3.4 % and +1.5 %. It has not been run again on this design. `doc/crossings.md`
holds every block bench at the crossings of process, supply, temperature and passives, made by
`make crossings`. The frequency response at tt in `doc/response.png` is from the first cut.

These figures are not a sign-off. Everything that is not built or not met is listed in
`signoff/pending`, which CI prints.

## Layout

exccii, tdac and cfilt are drawn by Magic scripts under `layout/` from the kit's device
generators, and each has a sign-off configuration of kind analog of its own
(`signoff/exccii.toml`, `signoff/tdac.toml`, `signoff/cfilt.toml`). Each must pass DRC and LVS,
holds one row from its block bench on the extracted netlist (Rx1 over Rx2, DNL, C1 over C2), and
runs the project's measurements of LU.b and the wide-line spacing rules
(`scripts/rule_lu_b.py`, `scripts/rule_wide_space.py`). The drawn blocks are shown in
`doc/exccii_layout.png`, `doc/tdac_layout.png` and `doc/cfilt_layout.png`.

| block | size (um) | notes |
|---|---|---|
| exccii | 138.5 x 44.2 | M1 to M3 and M4 to M6 as 14 : 26 : 32 half units in point-symmetric arrays, the PMOS followers in their own well on Y, a substrate ring around the NMOS, the sensing lines on Metal3 with nothing above them |
| tdac | 175.4 x 177.4 | 83 units in one common-centroid array with dummies, the pedestal units in a second array, switches and inverters along the top edge |
| cfilt | 290.8 x 156.6 | eight 68.7 um cap_cmim units in ABBA / BAAB, bottom plates on one Metal5 sheet |

## Running it

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI,
xschem, Magic, GNU make, Python 3 with the klayout module and the project's sign-off command
`signoff`. Only the last line of
a `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that everything that failed is
on the pending list.

| command | what it does |
|---|---|
| `make demo` | installs the Python packages, netlists the leaves and plots the BPO and LPO responses at tt to `doc/response.png` |
| `make drift` | reports f0 of the 27 C trim code at -40, 27 and 85 C |
| `make layout` | draws exccii, tdac and cfilt with Magic from `layout/*.tcl` into `build/layout/` |
| `make crossings` | runs every block bench at the crossings and writes `doc/crossings.md` |
| `make test` | installs the Python packages, netlists the leaves, draws the layouts, checks the junction areas that ngspice sees, runs the tests, then `signoff run` on each configuration in `signoff/` |

`make test` took 18 minutes on 8 cores in a clean clone, most of it the 20-sample trim run. While you design, run one bench at one corner
with `signoff sim signoff/inspilo.toml BENCH --corner tt`. The benches are in `benches/`, each
a plain ngspice deck that prints `name = number`. The trim bench (`benches/trim_bench.py`) runs
the production trim on the transistor-level macro through the sign-off's netlist. After you edit
`xschem/gen/*.py`, run `make schematics` to type out the schematics again.

## Design records

`doc/design_review.rst` keeps the faults that the reviews and the first simulations found, with
their fixes and the runs that cover them. `doc/failures/` has a short note for each design
failure met so far.
