# Inspilo datasheet

Inspilo picks a 1.00 MHz pilot tone out of a laser's monitor-photodiode current and passes it on
as a current at unity gain. It is a current-mode band-pass filter with Q = 1, built from one
extra-X current-controlled conveyor (EX-CCCII) and two grounded 28.4 pF cap_cmim capacitors on
IHP SG13G2 with sg13_hv MOS only. A low-pass output gives the production trim its phase
reference, and a 5-bit trim code sets f0 to 1.00 MHz on every part.

The photodiode current enters at IIN, which is also the filter's node B. The conveyor's x2
current is the band-pass response and is copied to BPO, and its x1 current is the low-pass
response and is copied to LPO. Each output sources its copy on a pedestal (4 uA on BPO, 6 uA on
LPO at 27 C), so you read the signal as the output current less its pedestal. Both pedestals
and the conveyor's bias follow IREF, so f0 and the outputs track your PTAT reference.

![EX-CCCII core](exccii_schematic.png)

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V analog supply |
| IIN | input | photodiode anode; pilot current with at most 1 uA of residual DC |
| IREF | input | 1.00 uA at 27 C, proportional to absolute temperature, sunk into a diode at 0.70 to 0.84 V |
| D0 to D4 | input | trim code, static 3.3 V CMOS levels, D4 the MSB |
| BPO | output | band-pass current on a 4 uA pedestal, into the next stage (10 kOhm in the benches) |
| LPO | output | low-pass current on a 6 uA pedestal, read by the production trim |

## Operating conditions

| parameter | value |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| input | photodiode of 2 pF and 10 MOhm, 2 uA peak pilot, residual DC within +-1 uA |
| reference | 1.00 uA PTAT at IREF |
| loads | BPO and LPO into 10 kOhm, the tester's LPO input 1 kOhm with 2 pF |

## Reference input

IREF sinks the reference into an NMOS diode in the DAC, which sits at 0.770 V at tt, 0.843 V at
ss_cold and 0.697 V at ff_hot (tdac bench on the extracted DAC, `signoff run signoff/tdac.toml` in
the clean-clone `.ci/run` named under Electrical characteristics). Your reference must meet the
following.

| parameter | value |
|---|---|
| current | 1.00 uA at 27 C, proportional to absolute temperature |
| compliance | 0.65 to 0.9 V at the pin |
| output resistance | at least 1 GOhm |
| shunt return | the reference's own quiet rail, never VSS or VDD |
| capacitance at the pin | at most 1 pF besides the macro's own |

A shunt of 50 MOhm to VSS takes 1.54 % of IREF at tt and 27 C (0.770 V over 50 MOhm) and more in
the cold, with a temperature law of its own, and lowers f0 of the trimmed code. The testbenches
feed IREF as written here (`benches/iref.sp`): a PTAT source from a quiet 3.3 V rail with 1 GOhm
and 1 pF.

## Production trim

Each part is trimmed once, at 27 C, by `inspilo/trim.py`. The tester drives IIN with a 1.00 MHz
tone of 0.5 uA peak on 0.7 uA of DC through a source of 2.0 pF, as the photodiode presents, and
records the input and the LPO current into 1 kOhm with 2 pF (the tester's own resistor, which
follows neither the chip's process nor its temperature). For each code it asks for, the trim fits
the phase of LPO against the input and searches for -90 degrees less the lag from x1 to the LPO
pin, 6.03 degrees by default (the lag that the trim bench measured at tt on the extracted core; it
moves a little with the code, and the run in the table below measures 5.99, 5.80 and 6.23 degrees
at tt, ss_cold and ff_hot). The search reads both end codes first, bisects, then reads the code on
each side of the final pair and keeps the nearest. A part whose phase does not rise with the code,
or where no code brackets the target, is refused with exit status 4. A missing or garbled record, a
record with no tone on its input, and a record set whose end codes read about 180 degrees from
where any code can put LPO exit with 3, so the part can be retested. In the last case the message
names the channel whose DC sign is against the format below (LPO or IIN).

```
python3 -m inspilo.trim RECORD_DIR [--lag-deg 6.03]
```

`RECORD_DIR` holds one file `code_NN.csv` for each code that the trim asks for (two digits, 00
to 31). Each file is comma-separated text with the header line `time_s,iin_a,lpo_a`, and lines
that begin with `#` are comments.

| column | unit | sign and content |
|---|---|---|
| time_s | s | sample time, strictly increasing |
| iin_a | A | current of the tester's source ahead of the 2.0 pF that it presents, not the current at the pin, the tone on its DC (positive, 0.7 uA) |
| lpo_a | A | current out of LPO into the tester's input (positive, about 6 uA of pedestal) |

A record needs at least 64 samples over at least two tone periods (2 us), and the tone on its
input must fit to at least 1 nA. The trim bench records 4 us at 5 ns steps after 5 us of
settling. Both channels must be sampled at the same instants. If the LPO channel is sampled a
time t after the input channel, LPO reads 360 degrees x 1 MHz x t more lag (0.36 degrees per
ns), and you must add that skew to `--lag-deg` (or subtract it when LPO is sampled first).

The trim bench runs this trim on the transistor-level macro, on the extracted exccii, tdac and
cfilt, in the sign-off run named under Electrical characteristics. It chose the codes below, where
the residual is the distance of the final phase from the target as a share of f0, and the lag is
the one it measured into the tester load.

| corner | code | residual (%) | lag into the tester load (degrees) | other code of the final pair, from the target (degrees) | one code (% of f0) |
|---|---|---|---|---|---|
| tt | 13 | -0.46 | 5.99 | 14, +0.75 | 1.12 |
| ss_cold | 23 | -0.44 | 5.80 | 24, +0.60 | 0.96 |
| ff_hot | 4 | -0.05 | 6.23 | 5, +1.44 | 1.30 |

Over the 20 mismatch samples at tt, the trim chose codes 9 to 18 with residuals of -0.54 to
+0.51 %, and the trimmed parts gave f0 of 992.2 to 1010.5 kHz and Q of 0.944 to 1.084 at -1, 0
and +1 uA of input DC.

## Electrical characteristics

Every row of the specification, on the extracted exccii, tdac and cfilt with schematic vmid and
iout and the top level's estimated wire loads, from one `signoff run signoff/inspilo.toml` with the
three layout keys in `signoff/inspilo.toml`: the run in the clean-clone `.ci/run` made on
2026-12-25 on commit 7fa2e80, whose circuits, layouts and benches this tree holds unchanged. It ran
at tt (3.3 V, 27 C), ss_cold (slow MOS and passives, 3.0 V, -40 C) and ff_hot (fast MOS and
passives, 3.6 V, 85 C). Each part is trimmed once at 27 C and 3.3 V, and the trimmed rows judge
that code at the corner's own temperature and supply with -1, 0 and +1 uA of input DC, in that
order. psr, thd, noise, step and idd run at the code whose band-pass peak lies nearest 1.00 MHz.

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| f0 after trim (kHz) | 970 to 1030 | 997.2, 993.5, 997.0 | 978.6, 975.7, 980.3 | 1002.5, 999.1, 1002.8 | extracted |
| f0 after trim over -40 to 85 C and 3.0 to 3.6 V (kHz) | 970 to 1030 | 981.6 to 1007.2 | 975.7 to 1002.8 | 985.8 to 1020.0 | extracted |
| the same, a part left half a code low, high (kHz) | 970 to 1030 | 980.6, 1017.5 | 975.3, 1012.1 | 979.8, 1027.1 | extracted |
| f0 after trim, stretch (kHz) | 985 to 1015 | met | 975.7, missed | met | extracted |
| Q after trim | 0.9 to 1.1 | 1.002, 0.995, 0.997 | 0.995, 0.989, 0.992 | 1.012, 1.005, 1.008 | extracted |
| Q after trim over -40 to 85 C and 3.0 to 3.6 V | 0.9 to 1.1 | 0.994 to 1.009 | 0.987 to 0.998 | 1.003 to 1.023 | extracted |
| Q after trim, 20 mismatch samples at tt | 0.9 to 1.1 | 0.944 to 1.084 | | | extracted |
| f0 at code 2 (kHz) | at most 1000 | 870.6 | 775.7 | 974.5 | extracted |
| f0 at mid code 16, untrimmed (kHz) | reported | 1027.7 | 912.3 | 1151.8 | extracted |
| f0 at code 29 (kHz) | at least 1000 | 1165.9 | 1032.2 | 1307.9 | extracted |
| LP THD, 2 uA peak at 100 kHz on +1 and -1 uA (%) | at most 1 | 0.21, 0.14 | 0.23, 0.11 | 0.23, 0.14 | extracted |
| supply rejection, 10 mV on VDD, input-referred (nA peak) | at most 50 | 2.46 | 1.93 | 3.60 | extracted |
| supply rejection, 5 mismatch samples at tt (nA peak) | at most 50 | 2.48 to 2.91 | | | extracted |
| input-referred noise, 10 kHz to 3 MHz (nA rms) | at most 15 | 8.10 | 7.44 | 8.46 | extracted |
| dynamic range, stretch (dB) | at least 45 | 44.84 | 45.58 | 44.47 | extracted, missed |
| supply current (uA) | at most 100 | 67.3 | | | extracted |
| pilot gain at typical (dB) | -1 to +1 | -0.12 | | | extracted |
| pilot gain from power-up (dB) | -2 to +1 | -0.12 | -0.20 | -0.42 | extracted |
| step response, second ringing peak over first | at most 1 | 0.018 | 0.020 | 0.016 | extracted |
| model against transistors on f0 (%) | at most 2 | 0.93 | 0.82 | 1.08 | model and extracted |

The f0 rows give -1, 0 and +1 uA of net DC into IIN, the photodiode's shunt current included.
The half-code row scales the field to a part that the trim leaves half a code below or above its
aim, so the window holds whichever way a part rounds.

The supply rejection figure is the band-pass output's ripple for 10 mV on VDD, referred to the
input. With the tone on one block's supply alone and the others on a quiet supply, the psr bench
reads at tt 5.44 nA for the conveyor, 0.18 nA for the DAC, 1.70 nA for the mid-rail and 4.56 nA
for the two output stages. The conveyor's sensing lines no longer carry the followers' drains,
and the ISET receiver's mirror gates are filtered to VDD, so no two paths cancel.

The pilot rows power the macro up from 0 V with the pilot applied. The project adds rows of its own
for headroom and start-up: every device that must stay saturated keeps at least 0.052 V above its
vdsat at every corner and at both ends of the supply and temperature ranges (at least 0.05 V), and
after a 20 us supply ramp VMID settles at 0.447 to 0.450 of VDD with nodes A and B within 6.7 mV of
it, with +1, 0 or -1 uA of input DC, including fast MOS at -40 C and 3.6 V.

Codes 2 and 29 bracket 1.00 MHz at every corner.

![BPO and LPO response](plot_response.png)

![LP THD against amplitude](plot_thd.png)

![Supply rejection](plot_psr.png)

![Input-referred noise](plot_noise.png)

These four plots are from `scripts/datasheet_plots.py`, on the extracted core as it was before
the ISET share, the follower cascodes and the ISET gate filter, at the code whose band-pass peak
lies nearest 1.00 MHz with 0.5 uA of input DC (1 uA for THD). `make datasheet` has not been run
on the present core, so the supply rejection plot shows the earlier 30 to 36 nA.

## Trim over every code and drift

The model records in this section were made on the core before the ISET share and the follower
cascodes, and `make model-records` has not been run on the present core. The Verilog-A model
(`model/inspilo.va`) stands for the macro in records too long for the sign-off. Its parameters are
fitted at each corner from the exccii, tdac and cfilt block benches on their extracted layouts, and
it agrees with the transistors on f0 within 1.08 % at mid code (model_f0 under Electrical
characteristics). `make model-records` trims it over all 32 codes at every corner and sweeps the
27 C code over temperature (`doc/model_records.md`).

![f0 against code](plot_f0_code.png)

On the model, the production trim over all 32 codes chose code 13 at tt, 24 at ss_cold and 6 at
ff_hot, each at its own temperature, with f0 at the chosen code of 987.9, 987.0 and 1003.0 kHz.
The model picks one code lower than the transistors at tt and ss_cold because it has no DC shift
of Rx and no lag of its own in the output stage. Code 0 to code 31 spans 769 to 1261 kHz at tt,
658 to 1074 kHz at ss_cold and 884 to 1452 kHz at ff_hot. In 5 C steps the model's 27 C code
falls 3.0 %, 3.8 % and 2.2 % from 27 C to -40 C and rises 1.3 %, 1.7 % and 0.9 % to 85 C at the
three process corners, with f0 rising monotonically with temperature.

A part is trimmed once, at 27 C and 3.3 V, and then runs at every temperature and supply. On
the extracted core (`make drift`, transistors at 0.7 uA of input DC, `doc/drift.md`), the code
whose BPO peak lies nearest 1.00 MHz at 27 C and 3.3 V moves as follows.

| corner | code | f0 at 27 C, 3.3 V (kHz) | -40 C | 85 C | 3.0 V | 3.6 V | worst of all nine |
|---|---|---|---|---|---|---|---|
| tt | 13 | 995.8 | -0.09 % | -0.46 % | -0.77 % | +0.76 % | -1.11 % |
| ss_cold | 24 | 1003.8 | -0.56 % | -0.24 % | -0.81 % | +0.76 % | -1.57 % |
| ff_hot | 4 | 1001.7 | +0.40 % | -0.69 % | -0.76 % | +0.79 % | +1.39 % |

The temperature columns are at 3.3 V and the supply columns at 27 C. Temperature stays within
0.8 % because the DAC adds a share of ISET that does not scale with absolute temperature, which
offsets the followers' own law. The supply term comes from the PMOS followers: the x terminals
sit on Y at 0.45 VDD, so M5 and M6 see their VSD move with the supply while M4's does not. The
NMOS followers share one VDS with their diode through drain cascodes, so their share of the
supply term is removed (`doc/failures/follower-supply-term.md`). The NMOS and PMOS followers sit
at one inversion level, so -1 and +1 uA of input DC raise f0 alike, by 0.3 to 0.5 % over 0 uA
at each corner's own temperature and supply (trim bench, extracted core, f0 after trim above).

The model records below are from the earlier core, which had no ISET share, and show its trend
in 5 C steps.

![f0 against temperature](plot_f0_temperature.png)

## Corners and crossings

Every block bench was also run at the crossings of process, supply and temperature, and with the
MOS and passive corners set against each other (`make crossings`, `doc/crossings.md`). No block
missed a row there.

## Layout

The sizes are the bounding boxes of the GDS drawn in the run named under Electrical
characteristics.

| block | size (um) | |
|---|---|---|
| exccii | 186.8 x 65.0 | ![exccii](exccii_layout.png) |
| tdac | 281.6 x 221.5 | ![tdac](tdac_layout.png) |
| cfilt | 290.8 x 171.6 | ![cfilt](cfilt_layout.png) |

Each block passes DRC, LVS and the project's LU.b and wide-line spacing measurements in its own
sign-off configuration.

## Not met

The dynamic range stretch row reads 44.84 dB at tt and 44.47 dB at ff_hot against at least
45 dB. It gates nothing. Three recorded attempts on the output stage and the mid-rail did not
reach it, because about 85 % of the noise comes from the conveyor's input branch and sensing
lines (`doc/failures/dynamic-range-stretch.md`).

The fine-trim stretch row (985 to 1015 kHz) reads 975.7 kHz at ss_cold, at -40 C, 3.0 V and
0 uA of input DC (code 23). It gates nothing. One trim at 27 C leaves the cold and the low
supply each pulling f0 down from the trim point. The supply term is the part that four recorded
attempts left (`doc/failures/follower-supply-term.md`).

The supply term's aim of +-0.4 % is missed: the code trimmed at 27 C moves -0.81 to +0.79 %
from 3.0 to 3.6 V (`make drift`). The specification's rows hold with it.
