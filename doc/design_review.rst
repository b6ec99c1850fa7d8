Design review
=============

The plan of Euplo was reviewed in rounds, by reading and hand calculation: DR1 to DR9 on the plan,
one case of a second reading of the benches, R1 to R5 on the first cut and B1 to B5 on the revised
budgets (both in the specification's review), and G1 to G9 on the redesigned gain path (G1 to G8 by
a fresh reader before sizing, with schematic runs of a snapshot of the cells; G9 found while
speeding up the DC benches), E1 to E5 in a third reading of the channel with its drawn core
(the specification's review), and F1 to F3 by a fresh reader of the gain path's resizing for the
binned cards' mismatch, with schematic runs of the resized cells. This one table carries each finding with its failing case, its
severity, the fix, the test or run that covers it and where it stands.

Where it stands names the run: **S** is the sign-off run ``signoff run signoff/euplo.toml``
recorded in ``runs/signoff-euplo.txt`` (every channel bench on the drawn and extracted core, the
other blocks from their schematics); **C** is ``signoff run signoff/euplo_core.toml`` (the core
alone); a scratch or ``signoff sim`` run is named where used.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 22 20 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Where it stands
   * - DR1
     - Log devices leave saturation at hot, low current: Vds under 4 UT at 70 C, 3 to 5 nA.
     - High
     - Each log device's gate driven from its drain through a level-shift follower.
     - Bench ``oppoint``, row ``log_vds`` (Vds - 4 UT of every log device at 10 nA, codes 0 and
       32), every corner; ``slope_tc`` at ff_hot.
     - Met at every corner (S): least margin 0.115 V among the log devices (ff_hot, Ib2 node,
       code 32); with the floating pairs (R4) 7.8 mV.
   * - DR2
     - Moderate-inversion bend at 10 uA under-budgeted (about +1.3 dB).
     - High
     - Log devices at IC <= 0.005 at 10 uA; large gates kept off the low-current nodes.
     - Row ``core_law`` on the core alone (``benches/core.sp``, configuration
       ``signoff/euplo_core.toml``); ``conformity`` prints ``e10u_db``.
     - Met (C): core_law -0.15 to +0.38 dB over the three corners; e(10 uA) of the channel 0.20 to 0.48 dB inside conformity (S).
   * - DR3
     - The conformity budget had no slope line: 1 % of slope costs 0.23 dB at 10 uA.
     - High
     - Slope within +/-0.8 % at every corner; loop and reference stage sized for random slope
       error.
     - ``conformity`` prints ``slope_na``; tcltest case ``conformity-dr3``; ``make corners``.
     - Met (S): fitted slope 200.46 (tt), 199.07 (ss_cold), 200.95 (ff_hot) nA/decade, -0.47 to +0.48 %, with the reference segments drawn 107.02 um against the input stage's 108 (doc/design-notes.md); conformity 0.48 dB worst; over 30 draws at each corner the slope's sigma is 1.3 to 1.8 nA/decade (runs/conformity-draws.txt).
   * - DR4
     - The intercept figure was blind to slope.
     - High
     - ``intercept.err_db`` is the zero crossing of the least-squares law at the final code.
     - tcltest case ``intercept-dr4`` (1.05 S0 through 50 nA reads +0.48 dB).
     - Done: the case passes in ``make test``.
   * - DR5
     - The intercept budget did not add up (truncation, copies against internal currents).
     - High
     - Half-LSB offset while cal = 1; cascoded copies; budget against the bench's currents.
     - ``intercept`` prints ``residual_lsb``, ``cal_ratio_pct``, ``copy_ratio_pct``; bench
       ``bias``.
     - Met (S): intercept_err within -0.36 to +0.26 dB over 90 draws with the binned nfet term (E2); cal source sigma 1.58 to 1.76 %, copy 0.56 to 0.70 % over the draws.
   * - DR6
     - The Ib2 node's settling and the matching spend each other.
     - High
     - Level shift drives the large gates; each new loop in the stability row.
     - ``cal`` prints ``settle_lsb`` (the Ib2 node's settling error at each decision); row
       ``cal_code``; ``stability`` at 10 nA and 10 uA.
     - Met (S): cal_code within 1 LSB in all nine runs (1 at ss_cold, skew +15: the logic kept trial 24 where the search dropped it); settle_lsb at most 0.07 LSB at any decision (ff_hot, skew -15), each against the settled voltage at the logic's own trial code (runs/cal-settle.txt).
   * - DR7
     - The photodiode's dump and the output after done.
     - Medium
     - The photocurrent feeds a replica log device during calibration; dump nodes held at their
       destination's voltage.
     - ``transfer`` prints ``recover_us``; ``calsim`` prints V(iin) before en and after done.
     - Met (S): recover_us 13.4 to 15.6 us; V(iin) moves by under 0.1 mV across calibration (calsim, tt, ss_cold, ff_hot).
   * - DR8
     - Enable at power-up: bias mirrors still charging when the MSB is decided.
     - High
     - en rises at least 160 us after vdd at 90 % (datasheet, Enable timing); the bias lines and
       the DAC reference start within that time.
     - ``calsim``: en with the supply and 160 us later; row ``calsim_ramp`` at every corner; the
       late case over 30 draws at ff_hot (``make enable``, runs/enable-delay.txt).
     - Met with en 160 us late, missed with en raised with the supply (S): codes 36, 38 and 32, the settled search's, with en late, and on each of the 30 draws; 48, 48 and 19 with en raised with the supply, whose first decision comes before the reference stage has settled. Out of reach after four attempts, on signoff/pending (doc/design-notes.md, Start-up detector of the reference stage).
   * - DR9
     - Start-up from 10 nA on 2 pF.
     - High
     - Start-up row with en low, Iin = 10 nA, 200 us.
     - Row ``startup`` at every corner.
     - Met (S): 107.6 us at tt, 86.0 us at ss_cold, 98.5 us at ff_hot, with the reference stage's start-up detector (235 us at tt and over 300 us at ss_cold before it).
   * - Second reading, case 1
     - No row checked the trim code that the logic really reaches: a slow Ib2 node leaves the
       logic at 15 where the DC search finds 18.
     - High
     - The cal bench runs the DC search and the logic on the same circuit and prints the
       difference; the correct code is moved to 18 and 47 by a known current into the Ib2 node.
     - Row ``cal_code`` (skews 0, 15, -15 LSB), every corner.
     - Met (S): 0 LSB at every corner and skew.
   * - R1
     - Calibration turns the gain path's mismatch into intercept error: 90 runs read -1.86 to
       +2.25 dB after calibration, a gain-path sigma of about 14 %.
     - High
     - Gain path redesigned: the stages' M5 are the loop's diodes, Ib4 enters ND directly and
       the comparator's copy NE sits in the core, feeds and pairs enlarged, the output mirror
       2 x (16 x 16 um); budget table in doc/design-notes.md.
     - Row ``intercept_err`` over 30 draws at every corner, extracted core; ``intercept_code``.
     - Met (S): -0.36 to +0.26 dB over 30 draws at each corner, core extracted, with the binned nfet term (E2).
   * - R2
     - The DAC's reference takes about 1.3 ms to start: codes 63 and 48 where 32 is right.
     - High
     - A follower (MN, low-Vt) drives the DAC's gate line, with a start-up device.
     - Row ``calsim_ramp`` at every corner; DAC bench rows ``dac_ramp_settle``,
       ``dac_loop_pm``.
     - DAC part met (S): dac_ramp_settle 49.3 us at ss_cold (limit 60), dac_loop_pm 62.8 deg; the calibration from the ramp meets its row with en late and misses it with en raised with the supply (DR8).
   * - R3
     - Start-up from 10 nA cannot finish in 200 us (216 us at ss_cold).
     - High
     - The photodiode node's operating voltage lowered.
     - Row ``startup`` at every corner.
     - Met (S): 107.6 us worst (tt), with the reference stage's start-up detector (DR9).
   * - R4
     - M1 of the input stage at 13 mV of Vds at 10 uA, ss_cold.
     - High
     - Floating pair as low-Vt pfets with their wells at their own sources; M3/M4 mirror on
       one nfet unit.
     - Row ``log_vds`` extended to M1 and M2 of both stages at 10 uA, every corner.
     - Met at every corner (S): least margin 7.8 mV, the input stage's M2 at 10 uA, code 0,
       ff_hot. The written deck of the first cut reset its source to 10 nA before these points,
       so they first ran here with the plain deck (doc/design-notes.md, CI time).
   * - R5
     - The trim range sits off-centre in dB: the worst draw needs code 59.
     - Medium
     - The input stage's offset shrunk (feeds 4 x W=16 L=8, low-Vt pair W=16 L=8).
     - Row ``intercept_code`` (1 to 62) over 30 draws at every corner.
     - Missed by one draw (S) since the draws carry the binned nfet term (E2): codes 26 to 60 (tt), 26 to 63 (ss_cold), 24 to 49 (ff_hot); with sign-off's term they were 27 to 45, 27 to 49 and 25 to 39. The codes centre at 36, 38 and 32, the rest of the offset being the input stage's (doc/design-notes.md). On signoff/pending.
   * - B1
     - Conformity had no line for random gain.
     - Medium
     - Random gain taken at 23 dB per unit, 2.5 sigma; the gain path's total at 0.75 %.
     - ``make corners`` records conformity over 30 draws.
     - Met: conformity over 30 fixed-seed draws at each corner -0.25 to +0.71 dB (tt), -0.36 to
       +0.59 (ss_cold), -0.19 to +0.74 (ff_hot) (``signoff sim`` of conformity with 30 samples,
       core extracted, runs/conformity-draws.txt), before the start-up detector was drawn; after
       it, -0.26 to +0.85 dB over 30 draws at tt (the draws' deviates then fall on other devices,
       same record); at the corners without mismatch 0.48 dB worst (S).
   * - B2
     - The moderate-inversion bend tilts the fitted line.
     - Medium
     - The bend's tilt has its own line; the bend's budget 0.15 dB.
     - ``conformity`` prints ``e10u_db`` and the slope.
     - Printed (S): e(10 uA) 0.38 dB (tt), 0.20 (ss_cold), 0.48 (ff_hot), over the 0.15 dB budget; conformity is met with 0.52 dB to spare.
   * - B3
     - Two 4 us poles cannot settle a bit in 16 us.
     - High
     - Every pole from the Ib2 node to the comparator at 2 us or less.
     - Row ``cal_code`` with codes 18 and 47; ``settle_lsb`` of DR6.
     - Met (S): cal_code within 1 LSB in all nine runs (1 at ss_cold, skew +15: the logic kept trial 24 where the search dropped it); settle_lsb at most 0.07 LSB at any decision (ff_hot, skew -15), each against the settled voltage at the logic's own trial code (runs/cal-settle.txt).
   * - B4
     - The sigma table missed kit terms (res_high_po, vth0 slope by bin, nfactor).
     - Medium
     - A line for R1 against R2 (both resistors interleaved in one array), kit terms by bin,
       sizes at 0 C.
     - Row ``intercept_err`` over 30 draws; the intercept bench prints each group's ratio.
     - Met (S): -0.36 to +0.26 dB over 30 draws at each corner, core extracted, with the binned nfet term (E2).
   * - B5
     - A start-up current cannot settle the DAC reference; small units give 0.75 LSB of DNL
       sigma.
     - High
     - DAC units pfet W=4 L=6, MSBs as thermometer segments, follower on the gate line.
     - Row ``dac_dnl`` over 30 draws at every corner; ``calsim`` codes of R2.
     - Met (S): -0.41 to +0.43 LSB over 180 values (30 draws, two codes, three corners).
   * - G1
     - ss_cold, 10 uA: the feed's Vsd 74 mV, e(10 uA) +1.79 dB, slope +3.7 %.
     - High
     - Feeds at Vsd >= Vdsat + 100 mV at 10 uA, ss_cold; low-Vt pair lowers A.
     - ``conformity`` and ``slope_tc`` at ss_cold; ``oppoint`` prints the pair's Vsd - 4 UT at
       10 uA.
     - Met (S): log_vds holds the pairs at 10 uA (7.8 mV least, input stage's M2 at ff_hot); conformity 0.37 dB at ss_cold; slope drift -0.15 %.
   * - G2
     - Output mirror and Ib4 copies at 8 to 16 um2: gain sigma 7.4 %.
     - High
     - Ib4 copies removed (Ib4 straight into ND, the comparator's copy NE in the core); output
       mirror 2 x (16 x 16 um) with cascodes.
     - Row ``intercept_err``, 30 draws, every corner; ``out_ratio_pct`` printed.
     - Met (S): -0.36 to +0.26 dB over 30 draws at each corner, core extracted, with the binned nfet term (E2).
   * - G3
     - ss_cold sensitivities of the reference stage (M4r 4.45 %/mV).
     - High
     - Reference pair W=200 L=10, mirror and loop units 1500 um2 a group.
     - Row ``intercept_err`` at ss_cold.
     - Met (S): -0.36 to +0.26 dB over 30 draws at each corner, core extracted, with the binned nfet term (E2).
   * - G4
     - ff_hot: the common source S at 19.4 mV moves the loop ratio.
     - Medium
     - NC/ND/NE three units each at the M5 units' density; NF triode sink holds S near 10 mV.
     - ``intercept`` prints ``core_gain_pct``.
     - Printed (S): core_gain_pct mean +0.6 to +1.4 % over the corners, sigma 0.67 to 0.99 %.
   * - G5
     - M3 and M4 at different Vds: e(10 nA) +0.34 dB.
     - Medium
     - M4's drain held near M3's by the loop cascodes on vn4.
     - ``oppoint``; conformity at 10 nA.
     - Partly open: M4 still sits at M5's gate voltage, 74 mV below M3's drain at 10 nA and 30 mV
       at 50 nA (scratch operating point of the schematic, tt, code 32; doc/design-notes.md); e(10 nA)
       after calibration +0.36, +0.37 and +0.44 dB (transfer, S); the codes centre at 36, 38 and 32
       over the draws and lie inside the trim range (S).
   * - G6
     - Ib2 node at code 0, ss_cold: tau 5.6 us; 0.52 LSB left at 20 us.
     - Medium
     - Smaller load on the Ib2 node (follower M7S of W=40 drives the large gates).
     - ``cal`` prints ``settle_lsb`` at each decision.
     - Met (S): cal_code within 1 LSB in all nine runs (1 at ss_cold, skew +15: the logic kept trial 24 where the search dropped it); settle_lsb at most 0.07 LSB at any decision (ff_hot, skew -15), each against the settled voltage at the logic's own trial code (runs/cal-settle.txt).
   * - G7
     - Stage loop phase margin 46.3 deg at ff_hot, code 0, 10 uA.
     - Low
     - Compensation at g5 through the M5 units' gate capacitance.
     - Row ``stability`` on the extracted core.
     - Met (S): least 50.5 deg (ff_hot), 57 values, the DAC follower included; at 1.3 V, ss_cold, core extracted (run before the start-up detector was drawn), every margin positive, least 44.5 deg at the
       reference stage's M5 loop (runs/stability-1v3.txt): no low-supply oscillation, though that
       loop sits under 45 deg at a supply outside the specification's 1.62 to 1.98 V.
   * - G8
     - Pin ib3 unused, the bench's node at 2001.8 V.
     - Low
     - ib3 sets vn4 (ten units' diode through R1).
     - ``oppoint``; bench ``bias``.
     - Fixed (S): ib3 is the vn4 diode's input; the bias bench reads the pin at 0.711 V and one vn4
       unit at 196.4 nA at tt.
   * - G9
     - The channel has a second DC solution at 10 nA, code 32, tt: the reference pair off and its
       M5 carrying both feeds, output 171 nA where 72 nA is right. ngspice's source stepping
       lands there; its gmin stepping, run on the same deck, finds 72 nA.
     - Medium
     - A start-up detector in the reference stage: MDET on B lifts node x while B sits low,
       and MPD then pulls g5 down, so M5 cannot hold A and B empty.
     - Row ``pair_off_recovery`` (bench ``dcstate``: default and source-stepping operating points,
       and a 400 us transient started from the pair-off state); row ``startup``.
     - Fixed (S, and a working copy without the detector, core extracted): started from the pair-off state the channel was
       still at 8.5 nA (tt), 11.9 nA (ss_cold) and 40.9 nA (ff_hot) 400 us later without the
       detector, where 71.2, 73.4 and 69.0 nA are right; with it, at its DC value to the printed digits
       at the three corners. Source stepping finds the intended state with and without it.
   * - E1
     - Powered up in full light (10 uA, en low, supply ramped in 10 us, core extracted): at
       ss_cold the input stage sticks with its pair off, 1.35 uA at 299 us where 671 nA is right.
     - High
     - A start-up aid in the input stage.
     - Start-up at 1 uA and 10 uA at every corner and the input stage's pair-off state at 10 uA,
       as rows.
     - Open: not built; on signoff/pending (e1_lit_powerup).
   * - E2
     - Sign-off's draws carry one vth0 term for nfets (3.356 mV*um) and no voff term; on the kit's
       binned cards a weak-inversion nfet varies about 2.4 times more (0.744 against 0.301 mV of
       Vgs, W = L = 10 um, 10 nA). With the nfet term at 7.4e-3, 30 draws at tt read -0.435 to
       +0.298 dB after calibration.
     - High
     - The benches' draws carry the binned cards' nfet term (intercept, conformity, transfer and
       model decks). Three resizes of the gain path's units (doc/design-notes.md) each lost another row,
       so the path stays as drawn.
     - Rows ``intercept_err`` and ``intercept_code`` over 30 draws at every corner with the raised
       term; the intercept bench's group sigmas; conformity draws in
       ``runs/conformity-draws-binned.txt``.
     - Partly met (S): intercept -0.36 to +0.26 dB; ``intercept_code`` missed by one draw of 90
       (63, ss_cold draw 22), on signoff/pending with its three attempts. The term stays on
       signoff/pending as a tool row (nfet_weak_inversion_mismatch).
   * - E3
     - en 60 us after vdd at 90 % ends on a wrong code at every corner, and en 100 us on mismatch
       draws at ff_hot: the first decision falls before the channel has settled.
     - High
     - Calibration waits until the channel is ready, or a tested larger minimum.
     - ``make enable``: en 160, 100 and 60 us after vdd, every corner and 30 draws at ff_hot
       (runs/enable-delay.txt); row ``calsim_ramp`` at 160 us (S).
     - Open: 160 us met (DR8); 60 us misses at every corner, 100 us on 10 of 30 draws; on
       signoff/pending (e3_enable_60us).
   * - E4
     - Recovery from the dark: at tt V(iin) falls to 0.034 V, and after a step to 10 nA the output
       is within 1 dB only at 171.6 us.
     - Medium
     - Hold the photodiode node near its 3 nA level in the dark, leaking under 10 pA once the
       photocurrent takes over.
     - A step from 1 pA to 10 nA, within 1 dB by 50 us, every corner.
     - Open: not built; on signoff/pending (e4_dark_recovery).
   * - E5
     - Supply current at 10 uA is 12.98 uA at tt (8.36 uA at 10 nA, the row's point): M6C, a full
       copy of M6, makes the level shift M6S draw Iin/2.
     - Medium
     - A smaller copy, or a shift fed from a fixed current.
     - Supply current at 10 uA, tt, at most 12 uA, beside the row at 10 nA.
     - Open: not built; on signoff/pending (e5_idd_full_light).
   * - F1
     - With the loop units at L=3 (first resize for E2) the normalizing loop's common source s
       carries about 15 pF and only about 18 uS at 10 nA: phase margin 31 deg at ff_hot, 10 nA.
     - High
     - RZ, 700 um of 0.35 um high-po in series with the loop's 2 pF: 57 deg at ff_hot.
     - Row ``stability`` (loop ``norm``), every corner.
     - Closed: the resize was not kept (it lost row ``cal_code``); the loop as drawn reads
       63 deg there.
   * - F2
     - With L=3 units g5in reads 2.5 us at ff_hot, calibration point, code 0 (25.5 pF, 441 nA),
       past the 2 us of the architecture, and d1 1.9 us.
     - Medium
     - The resize was not kept: at tt the logic's code fell 3 LSB under the DC search.
     - Row ``cal_code`` at every corner.
     - Closed with the resize; ``cal_code`` met (S).
   * - F3
     - The comparator's second inverter tripped 85 mV from where the n follower conducts at
       ff_hot, and the binned nfet term spreads the trip by about 62 mV: schematic draw 6 at ff_hot
       calibrated 25 LSB off, and the extracted core's conformity draw 28 at ff_hot ended on 63
       (with the units of the first resize).
     - High
     - M2N and M2D W=0.84, M2P W=0.42 (the n side twice the p side, the same gate area on g).
     - Rows ``cal_code`` and ``intercept_err`` at every corner; conformity draws at ff_hot.
     - Met (S): ``cal_code`` 0 / 1 / 0 LSB; the two draws now calibrate with 2.7 LSB of residual and on code 30.


Bad input at the typical corner
-------------------------------

Each was run once at tt on the schematic of the first cut with ``signoff sim signoff/euplo.toml
badinput --corner tt`` (then a mode of benches/channel.tcl; now the decks benches/badinput.sp,
badinput_en.sp and badinput_clock.sp), before the gain path was redesigned.

.. list-table::
   :header-rows: 1

   * - Input
     - Outcome
   * - dark input, 0 A
     - output 0.015 nA; V(iin) falls to 0.19 V, so the node must recharge from there when light
       returns
   * - 10 uA
     - output 668 nA (law 660 nA); V(iin) 1.18 V
   * - 100 uA of overload
     - output 892 nA, above the 660 nA range, nothing latches; V(iin) 1.41 V
   * - en falling mid-calibration (at 100 us)
     - the logic returns to idle: code 32, cal low, done low
   * - clock stopped mid-calibration (after five edges)
     - done stays low; cal stays high with the code at 48 partly decided, so the output stays
       routed to the comparator. In the first logic en reached the machine only through its
       synchronising flop, so lowering en did nothing until the clock returned. Fixed: en low now
       clears the logic at once; the logic bench (row ``logic_bench``, scenarios ``clock_stop`` and
       ``clock_stop_en``) checks that the calibration holds through a 100 us stop and then ends
       on the right code, and that en falling during a stop returns the input and output to the
       pins within 1.5 us
