Design review
=============

The plan was reviewed before design work by reading and hand calculation, each finding with a failing
case whose numbers were recomputed, and the revised DC feedback was reviewed again in the same way. A
review of the first whole circuit, run as a user would run the IP, added the findings R1 to R5, the
records of the crossings and of the mismatch runs added R6, and the model bench and the records of the
range and of an overload added R7 and R8, and running the IP from a user's plain deck and after an
overload added R9 to R13 with the plan's third round, DR14 to DR18, and a second overload detector
added R14. The rejection with mismatched electrodes and the missing power-down mode added R15 and R16,
which the input common-mode loop (icmfb) and the PD pin answer. The table keeps every finding with
the test or run that covers it in this project. Figures come from the sign-off run of
``signoff/laggyrofront.toml`` made by ``make test``, with the input pair and the feedback array
simulated from their extracted layouts, except where another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - At 31.8 kHz the motional branch is R0 alone, worth 3.3 pF in quadrature, so each input node
       sees about 4.4 pF and not the 2.9 pF of the capacitor sum. A model built on the capacitor sum
       misses the amplifier-only noise by 3.4 to 3.9 dB.
     - breaks model_noise
     - The model writes the voltage-noise term with the node's whole admittance. Budgets use 4.4 pF.
     - The model_noise row at every corner, the worse of the total and the amplifier-only comparison
       (``python3 -m model.bench``, the model bench of ``signoff/laggyrofront.toml``), and the unit
       test ``test_voltage_term_is_the_capacitor_sum_without_r0`` in tests/test_model.py.
   * - DR2
     - A transient that divides by a nominal 1 pF reads 9 to 11 % of gain error at the slow and fast
       corners, because cap_cmim moves by 10 % with the passives' corner.
     - breaks function
     - Every deck that divides by C_FB measures it on a spare cfb_array in the same deck.
     - The gain and tran decks each carry a spare cfb_array. The function row at every corner.
   * - DR3
     - A gain error taken as the phasor error reads 200 % on an ideal inverting stage and counts the
       feedback pole's phase.
     - breaks gain
     - The error compares magnitudes. Target 1.5 % with a loop gain of at least 200.
     - Unit tests of the gain measure (an ideal inverting stage reads 0, a gain of two reads 100, a
       non-inverting gain of one half reads 50). The gain row at every corner.
   * - DR4
     - The noise budget had no pseudo-resistor term, and two pseudo-resistors of 1 Gohm at 80 C put
       7 nV/rtHz at the probe.
     - breaks noise at ff_hot
     - R_FB of at least 4 Gohm at every corner, and ff_hot is a noise corner.
     - The fb_window row (feedback pole between 4 and 40 Hz, so R_FB between 4 and 40 Gohm) at every
       corner, and the noise row.
   * - DR5
     - NMOS flicker dominates at 31.8 kHz, and sinks of 60 um² put the total at 15.5 nV/rtHz at tt.
     - thin margin on noise
     - Sinks of at least 250 um² each and a pair gm of at least 1.67 mS at tt.
     - Each sink side is 252 um². The noise row at every corner.
   * - DR6
     - R_FB spans five to six decades over the corners, so a sweep from 1 Hz finds no −3 dB corner at
       tt or ss_cold, and the failed measure voids the gain run.
     - breaks fb_pole and gain
     - The whole-circuit sweep starts at 1 uHz. R_FB is now bounded as well (DR9 to DR12).
     - The gain deck sweeps from 1 uHz. The fb_pole and fb_window rows at every corner.
   * - DR7
     - A reference that never starts, or a common mode stuck at a rail, settles to a dead level and
       reads about 10 us.
     - false pass of startup
     - A settle time counts only when the final value lies in its window (IREF 7 to 13 uA, output
       common mode within 2 % of 0.45 VDD). Otherwise the run's length is printed, a fail.
     - Unit tests of the start-up measure (the windows 1.5 % and 2.5 % off on both sides at 3.0 V, the
       final value against an overshoot, a signal that never settles). The planted fault
       fault_startup, which removes the reference's start-up leg, is caught by the startup_ref row at
       every corner.
   * - DR8
     - The claim that C_FB matching alone gives only 58 dB (worst of 30) ignores the attenuation of
       4.4 ahead of C_FB. Rechecked, matching and a 2 fF input asymmetry give 63 to 65 dB.
     - none, the target stands
     - Target 60 dB. Input nets drawn alike within 2 fF.
     - The cmrr row, 30 mismatch samples at tt on the extracted pair and array. The side_balance row of
       ``signoff/cfb_array.toml`` and the input_balance row of ``signoff/ota_pair.toml`` hold each
       drawn cell's two sides within 1 fF.
   * - DR9
     - A gate held at a fixed VTUNE sees the signal on its source and rectifies it to 37 to 40 mV of
       input DC shift, with 11 to 65 times the conductance under signal.
     - breaks noise and gain under signal
     - Each device's gate follows its own terminal through a follower and a diode whose wells sit on
       their own sources, so the element is odd in V(A) − V(B) and saturates at I_F.
     - The dc_shift row of the tran bench: the offset at which the pseudo-resistor's mean current under
       the full signal vanishes, from its current against its voltage over the last four periods. The
       noise row.
   * - DR10
     - The element carries at most I_F, so lifting the inputs 0.5 V after power-up takes 0.24 to 3.6 s.
     - inputs off their DC for seconds
     - A settle timer (417 pA into 0.6 pF and an NMOS comparator) holds every gate at VSS until about a
       millisecond after the supply ramp starts, then releases them.
     - The input_settle row (either input within 10 mV of its final dc from 2 ms after the ramp to the
       end of the run) and the release_offset row (the differential output's step at the release, at
       most 1 mV), both printed by the startup bench at every corner.
   * - DR11
     - Noise or ripple on VTUNE modulates the two sides' conductances in antiphase under signal, which
       .noise and the AC psrr bench cannot see.
     - breaks noise under signal, thin psrr
     - The replica is 100 units of the cell's device at 100 times its current, a diode at 417 pA, so its
       gate's noise is near 1.1 uV/rtHz and is filtered by its own 48 us time constant. VTUNE in this
       design is the gate of the shifters' NMOS sinks, so its reference is VSS; the common-mode copy
       is the replica's source, and every shift is measured from a device's own source.
     - The supply-tone sideband run recorded in the Supply-tone sidebands page (``make
       records-sideband``): a 10 mV tone at 100 Hz on the supply under the full signal, with the
       sidebands beside the carrier fitted at tt, ss_hot and ff_hot, made before the input common-mode
       loop went in and not run again.
   * - DR12
     - R_FB is U_T/I_F per device, so 4 to 40 Gohm needs 0.5 to 7.6 pA, a division of about 10^6 from
       10 uA, and mismatch against a small replica spans more than the window.
     - R_FB outside its window
     - A chain of repeated units divides IREF by 24 000 for the replica, which runs the cell's device
       100 times over at 100 times the current. The cell's devices are 1u/2u and the shifters' sinks
       1u/25u for matching.
     - The fb_window row at every corner, and the gain bench's 30 mismatch samples at ss_cold and ff_hot
       recorded in the Mismatch records page. The stated input leakage limit comes from ``make
       records-leakage``: 2 pA into both electrodes at ss_cold, 2.5 to 3 pA at the other corners.
   * - DR13
     - A 50 mV saturation margin at the operating point does not cover the signal. The tail cascode
       loses 75 mV and the output cascodes 0.12 V at each peak.
     - thin cmrr at ss_hot
     - Every PMOS source runs at a low overdrive, and the margin is judged after each node's swing.
     - The headroom row (op bench, every OTA, bias and CMFB device after its node's swing allowance) at
       every corner, ``make op`` with its table in the Operating point page, ``make crossings``, and
       the cmrr and psrr samples at ss_hot and ff_hot in the Mismatch records page.
   * - DR14
     - Moving the CMFB's 1.3 Mohm sense onto SP and SN would inject about 113 fA/rtHz into each input
       node, about 100 nV/rtHz at the noise probe.
     - breaks noise
     - The input common-mode sense sits at the pair's TAIL node, and nothing resistive below a
       few Gohm goes on SP or SN.
     - The loop is option (b), a separate injection loop: its sense is TAIL, and nothing resistive
       joins SP or SN besides the pseudo-resistors. The noise row at every corner with the loop in
       (8.55 to 10.93 nV/rtHz).
   * - DR15
     - A separate injection loop with a DC gain of 60 would move its output 1.2 V or more with the
       pseudo-resistors' DC, clip at 3.0 V and lose its loop gain.
     - breaks the electrode-mismatch rejection
     - The loop acts at the carrier only. TAIL is AC-coupled through 3 pF onto the amplifier, whose
       output returns to that input through a pseudo-resistor, so its DC gain from the inputs is zero
       and its output sits at its reference, VCN, a level tied to VSS.
     - The icm_gain row (loop gain at 31.8 kHz, at least 24: 41.5 to 72.0) and the pm_icm row
       (80.4 to 81.7 degrees, the worse of the loop's lower and upper crossings) at every corner, the injection
       amplifier's devices in the headroom row, and the cmrr_c0 row.
   * - DR16
     - After a release the inputs settle through R_FB on about 3.6 pF, tens of milliseconds, and a
       burst swings the inputs even in the settle mode, so the power-up timer after a burst would take
       about 3.5 ms.
     - breaks recovery within 2 ms
     - A detector that re-enters the settle mode when TAIL or an output leaves its window for about
       three carrier periods, and releases about 0.2 ms after they return, with rows at 10 mV within
       2 ms and the time to 1 mV printed. A first cut was built and withdrawn: its transients stopped
       early and it cost operating points (design failures page, "Comparator of the detector broke the
       plain deck" and "Overload transients stop early"). A second cut ran at every corner and
       recovered in 50 to 231 ms, because each release leaves the carrier's charge of that instant on
       C_FB, which only the feedback pole removes. The same capture made it re-enter the settle mode
       again and again at the 1 % point, so it was not adopted (design failures page, "Overload
       detector, second cut"). A third attempt added a restore phase, a wide copy of each element
       switched in for about 0.6 ms after each release. It recovered in 0.66 to 0.91 ms at three
       corners and met every other sign-off row, but it missed at ss_hot and its power-up transients
       stopped in the drift bench or a cmrr sample, so it was not adopted either (design failures
       page, "Restore phase after each release").
     - No test in the design: the detector and its rows are not in it (open list, ovl). The overload,
       overload_cm and false_settle runs of the second and third attempts at the four corners, on a
       copy, are recorded with their figures in the design failures page.
   * - DR17
     - In power-down the CMFB's reference divider and prbias's common-mode copy would still draw
       3.2 uA at ff_hot, and a start-up leg that sees the core off restarts it.
     - breaks the power-down current
     - Switches in series with both dividers, and the whole start-up leg gated.
     - The pd_current row of the powerdown bench at every corner (0.00014 to 0.0049 uA against 1 uA, from the
       transient), and the wake_ref, wake_cm and wake_settle rows for the restart (0.39 to 0.72 us, 1.30 to 1.67 us and 6.7 to 8.9 mV).
   * - DR18
     - Either input common-mode loop puts all of the common-mode charge on one matched pair, which
       loses the attenuation that DR8 counted.
     - the 60 dB goal out of reach as planned
     - A row of at least 50 dB with 1.00 and 1.05 pF electrodes, and the matched cmrr row keeps its margin.
     - The cmrr_c0 row at every corner and over the 30 tt samples (58.3 dB worst of the 30 tt samples and 71.8 to 77.0 dB at the four corners), the cmrr row (59.6 dB
       worst of 30, with the injection pair now carrying the common-mode charge), and ``make
       records-electrodes`` (runs/electrodes), which prints the rejection beside the prediction
       C_icm(1+T_icm)/ΔC0 at tt, ss_cold and ff_hot.
   * - R1
     - The first pseudo-resistor measured 17 Gohm at ff_hot, 2.5 Tohm at tt and over 1 Pohm at
       ss_cold, so without the benches' helpers the inputs sat 0.40 to 0.58 V below the outputs, and
       at ss, 3.6 V and 80 C and in 18 of 30 ss_hot mismatch samples ngspice found no operating point.
     - the IP's own state was wrong
     - The tuned pseudo-resistor of DR9 to DR12 with its settle mode. Every bench seeds its operating
       point from its own power-up transient, and a post fails the run when the operating point is a
       transient one, an input sits more than 50 mV from the output common mode, the reference is dead
       or the settle mode is still on.
     - The fb_window row at every corner. The state check in every bench (measure.state and its unit
       tests). The Crossings and Mismatch records pages, which check every run.log for a transient
       operating point.
   * - R2
     - The 100 Gohm helpers were ideal elements between the IP's blocks, the fb_pole figure at tt and the
       cold and slow corners was theirs, and the start-up junctions conducted past 0.5 V across C_FB.
     - figures not the circuit's
     - No helper in any bench, and the junctions are gone. The ``[spice]`` options hold ``abstol``
       alone, with its measured effect beside it.
     - The fb_pole and fb_window rows at every corner.
   * - R3
     - At 3.0 V and 80 C the OTA's and the CMFB's tail cascodes were in triode, and the NMOS sinks kept
       only 51 mV when cold.
     - thin headroom, lost cmrr
     - PMOS sources at 1.25 uA per square, a new VCP diode and a 1u/5u VCN diode (see the design
       failures page, "Cascodes in triode at 3.0 V").
     - The headroom row, ``make op`` and ``make crossings``.
   * - R4
     - The noise, dmloop, cmloop and startup decks rebuilt the top by hand and dropped its bias-line
       and VCMC wire loads.
     - probe benches not the IP
     - The top's wiring is one cell, chargeamp, whose OTA inputs, OTA outputs and IREF are ports of their
       own. laggyrofront joins them, and the probe benches break them with 0 V sources.
     - Every bench includes spice/chargeamp.spice.
   * - R5
     - The start-up measure copied the 20 us limit, its windows and final-value choice were untested,
       several measure guards were untested, and simulator output was committed as test input.
     - checks weaker than they read
     - The start-up measure knows no limit. A signal that does not settle, or settles outside its
       window, prints the run's length. The ngspice test inputs are made when the tests run.
     - tests/test_entry_points.py (windows at 1.5 and 2.5 % on both sides, final value against an
       overshoot, zero charge, zero gain, an infinite return ratio, no component at f0, fewer than one
       period) and tests/conftest.py.
   * - R6
     - The ac and noise analyses solve the operating point again. In one ff_hot mismatch sample that
       solution was a second state, with both inputs near ground and the input pair in triode, while
       the state printed before the analysis was the intended one; the sample read 38.3 dB of cmrr and
       43.7 % of gain error.
     - figures not the circuit's
     - Every ac and noise bench solves the operating point again after each small-signal analysis,
       from that analysis's own solution, and the state check judges it too.
     - tests/test_state.py (the second state fails the check), the state files of every ac and noise
       bench, and the Mismatch records page. ``make records-overload``, whose runs check their end
       state, shows that an overload to twice the range does not reach this state at any corner (R7).
   * - R7
     - Under a rising charge the output-side gate shifter of each pseudo-resistor runs out of headroom
       once an output swings 0.80 V a side at 3.0 V (0.99 V at tt). The element then conducts far
       beyond its forward current and pumps the inputs up. After a burst of twice the 1 % range the
       inputs sit 0.9 to 1.4 V high and return at 0.85 to 4.4 mV/ms, so the recovery takes over a second.
     - slow recovery from an overload
     - None in this design. The datasheet rates the range by the drift onset, six times the full
       signal, and states the recovery. Re-entering the settle mode on an overload is left for a later
       change with its own review (design failures page, "Inputs pumped up by an overload").
     - ``make records-range`` and ``make records-overload``, recorded in runs/range and runs/overload.
   * - R8
     - The model bench found that the spare array's C_FB counted each electrode plate's 10 fF to VSS,
       so the gain row read 0.6 points high.
     - figures not the circuit's
     - C_FB is read from the current through the spare array's output plates.
     - The gain and tran benches, and the model bench, which prints the transistors' gain error beside
       the model's at every corner.
   * - R9
     - A user's plain deck (the top cell, a sensor, op and ac) fell back to a transient operating point
       at tt, ss_cold and ss_hot and read the amplifier in its settle mode, 96 to 98 % of gain error.
     - the IP dead in a user's deck
     - The simulator option ``gmin=1e-15`` (the default's 1 pS across each junction matches the
       pseudo-resistor's few pA). No element is added. The benches that find their point without the
       power-up seed drop it. Mismatch samples still fall back, 2, 15 and 5 of 30 at tt, ss_cold and
       ss_hot with the input common-mode loop and the power-down switches in, so the noise, gain, cmrr,
       cmrr_c0, psrr, startup, drift and model benches keep the seed, each with its reason beside it (design failures page, "A
       user's plain deck lands in the settle mode" and "Plain deck with mismatch lost more samples").
     - The plain_gain row (``benches/plain.spice``, no nodeset, seed or power-up) at every corner, whose
       post fails a transient operating point, and the datasheet's section "Simulating the IP".
   * - R10
     - Under a large swing the output-side shifter runs out of headroom (0.55 V above the common mode at
       ss_hot), the element stops being odd and pumps the inputs up. An overload leaves them 0.9 to
       1.4 V high for over a second.
     - slow recovery from an overload
     - None in this design yet. A shifter that takes its drops in the order diode, follower, diode
       fixed the headroom but lost the operating point in every tt mismatch sample of a plain deck, and
       was withdrawn with the detector (design failures page, "Output-side gate shifter out of
       headroom").
     - ``make records-range`` and ``make records-overload``, as recorded in runs/range and runs/overload.
   * - R11
     - The overload and leakage records printed "not measured" in their tables while their runs had
       printed figures.
     - records weaker than they read
     - Each record's table is written by ``python3 -m measure.record_table`` from what every run printed,
       with each failed run's reason.
     - tests/test_record_table.py and the tables under runs/.
   * - R12
     - On a fresh clone ``make sim`` stopped for want of the drawn cells' GDS, and ``make test`` found no
       pytest outside CI's environment.
     - a newcomer's first command fails
     - The virtual environment and the GDS are file targets that ``make sim``, ``make test`` and the
       records build first.
     - ``make sim`` and ``bash .ci/run`` on a fresh clone with an empty HOME (closing note of the change).
   * - R13
     - The DC feedback tolerates 2 to 3 pA of input leakage, since the pseudo-resistor saturates at its
       forward current I_F = 2 U_T/R_FB.
     - thin margin against sensor leakage
     - None in this design: 20 pA within the 4 to 40 Gohm window would need about eight pairs in series,
       each with its own shifter. The datasheet states the leakage tolerated.
     - ``make records-leakage``.
   * - R14
     - The settle release leaves the sensor's charge of that instant on C_FB, so with signals present
       the differential output carries a DC offset up to the signal's amplitude, which decays with the
       feedback pole. After a re-settle on an overload the same offset rules out 10 mV within 2 ms.
     - slow start with signals present, overload rows out of reach
     - None in this design. A release through an intermediate phase with the element near 60 Mohm,
       which keeps the carrier on C_FB, removed the offset on a copy, but its power-up transients were
       not robust (design failures page, "Overload detector, second cut" and "Restore phase after
       each release").
     - No row in the sign-off run, since the startup bench runs without signals. The powerup_signals
       runs of ``make records-powerup`` (runs/powerup) print the offset and the amplitude at each
       corner.
   * - R15
     - With C0 of 1.00 and 1.05 pF the cmrr bench read 37.9 to 38.5 dB at every corner, since the
       common-mode charge moves the inputs by q_cm/C_icm and the electrode mismatch turns that into
       differential charge.
     - zero-rate offset with a real sensor
     - The input common-mode loop icmfb (DR14, DR15, DR18). Its stability in the settle mode is shown
       by a supply step inside the settle window.
     - The cmrr_c0, icm_gain and pm_icm rows, and the settle_cm and settle_icm rows (overshoot of the
       output and input common mode after a 30 mV supply step in the settle mode, 2.3 to 3.3 % and 1.0 to 1.5 %, at most 13 %,
       the overshoot of a second-order loop with 55 degrees of margin).
   * - R16
     - A gyro readout powers its front end down between measurements, and the IP had no way to do so.
     - no power-down mode
     - The PD pin through pd_inverter and transistor switches in cgm_ref, bias, prbias and cmfb (DR17).
     - The powerdown bench and its four rows at every corner, and PD tied low in every other bench.
