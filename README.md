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
   | tdac: base + 5-bit DAC   |------------------+            |  vmid  |  rhigh divider,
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
| exccii | `xschem/exccii.sch` | M1 to M6 translinear follower (M1 to M3 at L = 2 um, PMOS wells on Y), cascoded z copies, bias from rhigh-fed diodes |
| tdac | `xschem/tdac.sch`, typed out by `xschem/gen/tdac.py` | IREF diode with rhigh and cap_cmim gate filter, 36-unit base plus a 5-bit current-steering DAC, pedestal sinks |
| cfilt | `xschem/cfilt.sch` | C1 and C2 as four interleaved cap_cmim units each |
| vmid | `xschem/vmid.sch` | rhigh divider at VDD/2, 330 kOhm Thevenin, 60 pF |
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

The trim (`inspilo/trim.py`) applies a 1.00 MHz tone of 0.5 uA peak on 0.5 uA DC, records the
input and the LPO current for each code it asks for, fits the LP phase of each record and
searches the codes for -90 degrees. It reads both end codes first and stops with an error when
they do not bracket the target, so it never clamps to an end code. A missing or garbled record
stops it with a message that names the file.

The tester's source must present 2.0 pF at IIN, as the photodiode does, and LPO is read into
1 kOhm with 2 pF. The trim aims 5.9 degrees below -90 for the lag from x1 to the LPO pin
(measured on the typical schematic) plus the 0.72 degrees of that load. To trim a part from
recorded files, run

```
python3 -m inspilo.trim RECORD_DIR --lag-deg 6.62
```

where `RECORD_DIR` holds `code_NN.csv` files with the header `time_s,iin_a,lpo_a`.

## Results

Every figure below comes from one run of `signoff run signoff/inspilo.toml` on the schematic
view: transistors with the kit's junction areas and estimated wire loads, no layout. Where a
bench reports two values, both are judged and the table shows both. The trim rows are taken
after the production trim, with the part judged at 0 and at 1 uA of input DC.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| f0_trimmed (kHz) | 970 to 1030 | 1000.0, 1008.3 | 994.3, 1003.7 | 998.5, 1006.6 | met |
| range_low, f0 at code 2 (kHz) | at most 1000 | 805.7 | 690.4 | 923.5 | met |
| range_high, f0 at code 29 (kHz) | at least 1000 | 1230.8 | 1047.8 | 1413.3 | met |
| q_trimmed | 0.9 to 1.1 | 1.004, 1.013 | 1.009, 1.022 | 1.009, 1.017 | met |
| q_trimmed_mismatch, 20 samples at tt | 0.9 to 1.1 | 0.951 to 1.072 | | | met |
| thd_lp, +1 uA and -1 uA DC (%) | at most 1 | 0.30, 0.07 | 0.57, 0.15 | 0.18, 0.06 | met |
| psr, input-referred (nA peak) | at most 50 | 27.3 | 24.8 | 27.9 | met |
| noise, 10 kHz to 3 MHz (nA rms) | at most 15 | 8.27 | 6.87 | 9.33 | met |
| idd (uA) | at most 100 | 70.9 | | | met |
| pilot_tt (dB) | -1 to +1 | 0.00 | | | met |
| pilot (dB) | -2 to +1 | 0.00 | -0.12 | -0.51 | met |
| step_ringing | at most 1 | 0.19 | 0.20 | 0.18 | met |
| f0_trimmed_fine, stretch (kHz) | 985 to 1015 | as f0_trimmed | | | met |
| dynamic_range, stretch (dB) | at least 45 | 44.7 | 46.3 | 43.6 | missed at tt and ff_hot |
| model_f0 (%) | at most 2 | | | | not built, pending |

The trim chose code 14 at tt, 25 at ss_cold and 6 at ff_hot, and codes 11 to 17 over the
mismatch samples. Mid-code f0 before trim is 1034.9 kHz at tt, 883.2 kHz at ss_cold and
1188.1 kHz at ff_hot (range bench, schematic). The LPO lag at the trimmed f0 is 5.7 to 6.3
degrees over the three corners (trim bench). The code trimmed at tt (14) gives 969.0 kHz at
-40 C, 1003.4 kHz at 27 C and 1018.9 kHz at 85 C (`make drift`, tt, 3.3 V, schematic), so a
part trimmed once at 27 C drifts by -3.4 % and +1.5 %. The frequency response at tt is in
`doc/response.png`, made by `make demo` from the schematic.

These figures are not a sign-off: f0 and supply rejection must still be confirmed on the
extracted layout, which does not exist yet. Everything that is not built or not met is listed
in `signoff/pending`, which CI prints.

## Running it

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI,
xschem, GNU make, Python 3 and the project's sign-off command `signoff`. Only the last line of
a `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that everything that failed is
on the pending list.

| command | what it does |
|---|---|
| `make demo` | installs the Python packages, netlists the leaves and plots the BPO and LPO responses at tt to `doc/response.png` |
| `make drift` | reports f0 of the 27 C trim code at -40, 27 and 85 C |
| `make test` | installs the Python packages, netlists the leaves, checks the junction areas that ngspice sees, runs the trim tests, then `signoff run` on each configuration in `signoff/` |

`make test` takes about 7 minutes on 8 cores. While you design, run one bench at one corner
with `signoff sim signoff/inspilo.toml BENCH --corner tt`. The benches are in `benches/`, each
a plain ngspice deck that prints `name = number`. The trim bench (`benches/trim_bench.py`) runs
the production trim on the transistor-level macro through the sign-off's netlist. After you edit
`xschem/gen/*.py`, run `make schematics` to type out the schematics again.

## Design records

`doc/design_review.rst` keeps the faults that the reviews and the first simulations found, with
their fixes and the runs that cover them. `doc/failures/` has a short note for each design
failure met so far.
