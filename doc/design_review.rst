Design review
=============

The plan was reviewed twice before design, by reviewers who had only the requirements and the
plan. Their findings are kept below with the fix that the design carries and the run that would
fail if the fault came back. The bench names are those of ``signoff/inspilo.toml``, and a
corner of ``all`` means tt, ss_cold and ff_hot. Figures in the fixes come from schematic runs, and the
reviewers' own figures are hand estimates. Findings D1 to D5 came from the first
simulations of the EX-CCCII and changed the plan, so they are listed in the same form.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - z+ and z- swapped on node A: node A sees 2/Rx1, Q = 0.58 and mid-code f0 1.73 MHz.
     - serious
     - Currents into terminals are positive. Node A takes z1- and z2-, node B takes z1+, BPO
       comes from z2+ and LPO from a second z1+.
     - range at tt (f0_mid_khz), trim at tt (q)
   * - R2
     - LPO inverted by its output stage, so the trim ends on an end code; at -40 C the diode
       current runs out at the THD peak.
     - serious
     - The z1+ copy draws from the iout input, so the diode carries IB + LP. The input is an
       NMOS common-gate stage held near 1.3 to 1.7 V.
     - trim at all (no bracket would stop it), thd at ss_cold
   * - R3
     - Rx law n UT / (2 Iq) instead of UT / (2 k Iq), so the centre of f0 is wrong and range_low
       fails.
     - serious
     - C and the DAC unit were chosen from tt runs of the macro: 28.4 pF a side puts mid code
       at 1034.9 kHz at tt (range bench, schematic).
     - range at all
   * - R4
     - Lag from x1 to the LPO pin moves the trimmed f0 by 0.87 % per degree.
     - serious
     - The trim subtracts the nominal lag (5.9 degrees at tt, plus 0.72 degrees of tester
       load), f0 is read from the BPO peak, and the trim bench prints lp_lag_deg.
     - trim at all (f0_khz, lp_lag_deg)
   * - R5
     - Loop delay lowers 1/Q by w0 tau: Q 1.14 and a +1.1 dB band-pass peak.
     - serious
     - Smaller followers, wide L = 1 um cascodes, the x1 to x2 ratio set to 13 to 16 from
       simulation, and the BPO copy at 0.9 to take out the peaking. See D3 for the follower
       drain cascodes.
     - trim (q), func (pilot_gain_db) and step at all
   * - R6
     - No headroom at ss_cold: stacked-diode mirrors put the follower drains below their
       sources.
     - serious
     - Low-voltage cascode mirrors with the diode across the main device, and the PMOS
       follower wells on Y (D1).
     - every bench at ss_cold
   * - R7
     - IREF ripple rides the output pedestal, about 200 nA input-referred.
     - serious
     - IREF enters an NMOS diode with an rhigh and cap_cmim gate filter, the pedestal sinks are
       cascoded NMOS, and the bench reference comes from a quiet rail.
     - psr at all
   * - R8
     - Noise terms left out, so the 45 dB stretch row is at risk.
     - minor
     - 60 pF on VMID, the output mirror at 0.4 V overdrive, and the noise read through a 0 V
       source and a current-controlled voltage source. The stretch row is still missed.
     - noise at all
   * - R9
     - Supply paths at 10 MHz and the slow VMID corner.
     - minor
     - VMID settles before the func bench reads at 150 us. The extracted psr run waits for the
       layout.
     - psr at all, func at ss_cold; extracted psr is on the pending list
   * - R10
     - The trim could clamp to code 31 when nothing brackets -90 degrees.
     - minor
     - The search reads both end codes first and stops with an error when they do not bracket
       the target.
     - ``tests/test_trim.py`` (f0_too_high, f0_too_low)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The z2- delay puts x1 itself at about -92 degrees at f0, which biases the trimmed f0 high.
     - serious
     - The nominal lag that the trim removes is measured on the whole macro at the pin, so it
       contains the z2- delay. The trim bench prints the lag at every corner.
     - trim at all (lp_lag_deg, f0_khz)
   * - S2
     - f0 and supply rejection pass on schematics although the specification wants them
       extracted.
     - serious
     - Not built yet. The layouts of exccii, tdac and cfilt will replace their schematics in
       the trim and psr runs.
     - pending (extracted-trim-psr)
   * - S3
     - The trim holds only for the bench's own capacitance at LPO and IIN.
     - serious
     - The trim records use a defined tester: a source of 2.0 pF at IIN, as the photodiode, and
       LPO read into 1 kOhm with 2 pF, whose 0.72 degrees the trim removes. f0 is then checked
       with the photodiode environment.
     - trim at all (records in ``benches/tester.sp``, sweeps in ``benches/env.sp``)
   * - S4
     - Residual DC moves f0 after trim by about 1.2 % a side.
     - serious
     - The trim runs at 0.5 uA of input DC, the middle of the allowed range, and the trimmed
       part is judged at 0 and at 1 uA. Both figures are held to f0_trimmed and q_trimmed.
     - trim at all (two f0_khz and q values)
   * - S5
     - LPO pedestal runs out at -40 C with -1 uA of residual DC.
     - serious
     - The LPO pedestal is 6 x IREF (4.7 uA at -40 C), and thd runs with +1 uA and -1 uA of DC
       and reports both.
     - thd at ss_cold

Design changes from simulation
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With their wells on VDD the PMOS followers need 1.2 V of VSG, leaving 0.3 V below N4 at
       ss_cold.
     - serious
     - The wells of M4 to M6 sit on Y. The bulk stays fixed while x moves the sources, so the
       law stays I/UT on both sides.
     - every bench at ss_cold
   * - D2
     - DIBL of the hv NMOS at L = 0.5 um set the follower current by the supply (f0 -16 % at
       ss_cold, ripple into x).
     - serious
     - M1 to M3 use L = 2 um.
     - range and psr at all
   * - D3
     - Follower drain cascodes do not fit at ss_cold, 3.0 V: the sensing line would have to sit
       0.15 V above N1.
     - minor
     - Not built. The follower drains sit on the sensing lines, and the delay they add is
       trimmed out by the branch ratio and the trim's lag.
     - trim (q) and func at all
   * - D4
     - Mirror mismatch at L = 0.5 um spread Q after trim from 0.85 to 1.20 over 20 samples, and
       three samples had no bracketing code.
     - serious
     - Signal mirrors at L = 1 um and bias mirrors at L = 2 um.
     - trim at tt, 20 mismatch samples (q_trimmed_mismatch)
   * - D5
     - The NMOS followers (k about 0.73) and PMOS followers (k about 0.88) had unequal slopes,
       which gave 1.04 % of second harmonic at ss_cold.
     - serious
     - PMOS follower units narrowed from 7.5 um to 3 um.
     - thd at ss_cold
