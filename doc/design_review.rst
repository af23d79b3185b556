Design review
=============

The plan of the channel was reviewed before any design work by reviewers who
had only the specification and the plan. They worked concrete cases through
it (headroom, range, stability and start-up at the worst corner, the
sequencer's timing and the CPU time of the longest run) and reported only
faults that they could show. A second reading of the plan added cases C1 and
C2, and the first transistor runs added C3. The first landed channel was then
read and simulated again in the same way, at crossed corners and from its CI
decks, which gave R7 to R12, and the repairs added C4 and C5. The
real-number model, the accumulator and the flow were read and run the same
way when they landed, which gave M1 to M3. The channel with its model, logic
and drawn array was read and simulated once more, which gave R13 to R24, of
which R16 and R20 to R22 are taken here. The complementary control lines
that now run from the sequencer to every leaf, a change of the blocks'
interface, were read and simulated by one reviewer who had no part in them,
which gave S1 to S6. The table keeps each case, what was done about it and
the test or run that covers it now.
Figures come from the schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - With NMOS and PMOS gates both on X, the Gm stack gets only VSG + VGS,
       0.20 V at ff_hot. Four devices cannot fit, LOP sees about 1 MOhm and
       the integrator loses 20 % a period.
     - fatal
     - The PMOS gates are coupled from X through Cc and take VBP in every
       auto-zero, so the stack gets the whole supply less the tail.
     - ``headroom`` bench (operating point and .tf of gm, loop_filter and
       bias) at every corner, rows ``headroom_vds`` (the NMOS cascode pair
       by its upper device) and ``lop_resistance``; the bench also prints
       the resistance at VCM ± 0.1 V, at least 149 MOhm
   * - R2
     - The integrator holds the code, so a loss of its charge is a gain error
       of about -ε/k. A 50 fF refresh capacitor on LOP/LON alone gives
       ε = 2.2 %.
     - serious
     - Loss budget ε ≤ 0.5 % a period. The CMFB senses LOP/LON through its
       capacitive midpoint, and its refresh capacitors are a 2 µm unit
       against about 3 pF.
     - ``gm_loop`` bench, row ``integrator_loss`` (a hold and a step
       response of gm, loop_filter and bias); ``gain_error`` at every corner
   * - R3
     - CMFB capacitors reset to VCM on both plates release the tail gate at
       0.5 V, with the tail current wrong by a factor of ten for 20 to 43
       periods.
     - serious
     - In reset the sense side goes to VCM and the control side to the
       replica tail voltage VTREP.
     - ``function`` bench from power-up, row ``startup_common_mode`` (LOP/LON
       common mode in the first window after reset); ``startup``
   * - R4
     - The first codes after a reset or a test-pattern change come from the
       old state and read the gain 3 to 6 % low.
     - serious
     - CODE_VALID is low for the first 3 codes after every reset and
       test-pattern change, and every mean uses valid codes only. Test
       blocks last 19 periods.
     - sequencer bench in Verilator and reset test in Icarus, rows
       ``logic_bench`` and ``logic_reset``; ``gain_error`` and ``testmode``
       at every corner
   * - R5
     - As first written, phase A put d DAC units at VREF on the side that
       INP feeds, so the DAC added to the input charge.
     - serious
     - Phase A puts 31 - d units of side P and d units of side N at VREF.
     - ``function`` at +20 mV (21.5), and ``make typ IN=-20mV`` (9.5)
   * - R6
     - A channel of about 240 devices runs at about 15 CPU-s per simulated µs,
       not 6, so the planned transients would take 42 minutes on 8 cores.
     - serious
     - Transients total about 800 µs, no run over 86 µs, and benches save
       only the nodes that they measure. The channel has grown to about 350
       devices and runs at 18 to 24 CPU-s per µs (function bench at tt on the
       schematic, alone and with eight runs in parallel), so a whole run takes
       about 45 minutes on 8 cores, over the aim of 30.
     - ``make typ`` prints CPU-s per µs; each run's log gives its analysis
       time
   * - C1
     - An input common mode of +20 mV raises X by about 10.7 mV in the
       windows, the NMOS devices draw 35 % more, and the CMFB raises the tail.
       If auto-zero used that tail, it would match the NMOS devices to the
       larger current each period and the bias would run away.
     - serious
     - The tail is split: in auto-zero and while parked it comes from the
       replica (gate at VTREP), and only in the windows from the CMFB.
     - ``common_mode`` bench: +20 mV at +20 mV and then -20 mV input common
       mode, rows ``input_common_mode`` and ``input_common_mode_drift`` (0.1
       LSB and 20.1 mV at ss_cold, 0 LSB and 22.8 mV at ff_hot, run alone on
       the schematic; the run at tt stops in ngspice and is pending)
   * - C2
     - CMFB capacitors set only at reset leave the tail gate floating, and
       leakage at 85 °C would move LOP/LON out of VCM ± 0.1 V within
       milliseconds.
     - serious
     - Separate refresh capacitors are precharged to VCM and VTREP in every
       auto-zero and connected across the CMFB capacitors while SMP is high.
     - ``gm_loop`` bench: a common-mode kick of 46 to 56 mV leaves 6 to
       9.5 mV ten periods later at the three corners (schematic, the whole
       run of the README), rows ``cm_refresh`` and ``cm_kick``
   * - C3
     - X settles to 0.1 % in 90 to 101 ns after an input-side transition,
       beyond the 62.5 ns blank, because the 10 kOhm source sees about
       1.5 pF.
     - minor
     - None: the integrator sees the last percent of each step, a gain loss
       of about 0.17 %, the same in both windows and signs.
     - ``charge`` bench (``settle_ns``, printed); ``gain_error``
   * - R7
     - At 1.08 V and 85 °C, a combination that the specification allows
       and no locked corner makes, the integrator's PMOS cascode had about
       45 mV of VDS. The headroom margin was -74.9 mV at tt there, LOP fell
       to 57 MOhm and the integrator lost 0.542 % a period.
     - serious
     - The VBP and VCP diodes were resized (1.2/5 µm and 0.3/7 µm) so that
       tail, Gm PMOS and cascode share VDDA - LOP, each difference
       proportional to absolute temperature: 156, 161 and 159 mV there.
       A stacked VCP replica was not built, because a stack of current
       sources has no defined DC point.
     - rows ``headroom_vds_crossed``, ``lop_resistance_crossed``,
       ``integrator_loss_crossed``, ``loop_gain_crossed``,
       ``cm_refresh_crossed`` and ``cm_kick_crossed`` at 0 and 85 °C by
       1.08 and 1.32 V at every corner (margin at least 16.6 mV, LOP at
       least 186 MOhm, loss at most 0.29 %, headroom and gm_loop benches)
   * - R8
     - The input ratio could not fail on the schematic: CAC and each DAC
       bit were one instance with m, which also gave each group one
       mismatch draw.
     - minor
     - Every unit is its own instance in the schematic and in the drawn
       array, and the extracted array is simulated.
     - row ``array_ratio_mismatch`` of the input array (six mismatch
       samples, extracted, 0.018 to 0.076 %) and ``input_ratio`` of the
       channel on the extracted array
   * - R9
     - gm_loop's k was divided by the ideal SAR LSB, while about 15 fF of
       top-plate parasitics attenuate the SAR by 4 to 5 %, so k at ff_hot
       was near 1.16 against the row's 1.2.
     - minor
     - gm_loop loads the integrator with the real SAR array and the
       channel's wire loads and divides by the LSB that it measures there
       (5.99 mV, 4.1 % below VREF/16). The sar bench has the channel's
       top-plate load.
     - ``loop_gain`` and ``loop_gain_crossed`` (k 0.87 to 1.14 over the
       corners and crossings)
   * - R10
     - The noise and stability benches found their operating points only
       through ngspice's transient fallback, and the CMFB loop gain at
       ff_hot depended on reltol.
     - minor
     - The 1 GOhm holds, which let gate leakage move X by 25 mV, became
       inductors (damped by 1 GOhm in the stability bench), with nodesets on
       X and the Gm drains. The DC loop gain is printed beside each margin.
       When rshunt left the channel's options, the noise bench fell back
       again, so it and gm_loop set rshunt in their own decks as the
       stability bench does (note ``operating-point-fallback.rst``).
     - ``stability`` (``az_dc_gain_db``, ``cmfb_dc_gain_db``), ``noise``
       and ``gm_loop`` at every corner with no fallback note; the same
       margins at reltol 1e-3
   * - R11
     - Eight of the 25 channel transients of a CI run stopped with
       "timestep too small" 2 to 25 ns after a SAR decision edge.
     - serious
     - Three causes were mended (note ``timestep-collapse.rst``): the
       sequencer's outputs now follow CLK by 3 ns with a 2 ns step limit,
       so ``d_cosim`` never cuts a step; the SAR bottom-plate switches no
       longer conduct together (C4); the comparator's delay line has no
       slow ramp into a bare high-gain node and no node kicked beyond the
       rails. The 1 TOhm node shunts of the
       options, with which two runs still stopped, are gone. The channel
       integrates with trap, because gear needed 23 % more Newton
       iterations.
     - every channel bench at every corner and mismatch sample in the
       README's whole run (commit beb54f1), none stopped; the reduced deck
       ``benches/quantiser.sp``
   * - R12
     - The CI run took 56 min 45 s, with a 42 µs function rerun for the
       DAC fault and an 85.6 µs gain run.
     - serious
     - The gain bench runs its external-input deck (42.6 µs) and its
       test-mode deck (43.6 µs) side by side; the DAC fault is caught by
       LVS of the drawn array in seconds; the DAC driver shares one gate
       pair between the P and N plates of each bit (120 to 80 devices).
     - the README's whole run: 38 min 46 s on 8 cores and 261 CPU-minutes,
       over the budget of 150 (pending, doc/failures/ci-cpu-time.rst)
   * - C4
     - The SAR bottom-plate switches came from two inverters in series, so
       both conducted for a gate delay at every SB edge and shorted VREF to
       AVSS, which stopped transients naming node vref.
     - serious
     - Break-before-make drivers as in the DAC driver (a NOR and a weak
       pull-up), 48 to 80 devices.
     - ``sar`` at every corner and crossing (no wrong decision); the reduced
       deck runs to its end with trap at every corner
   * - C5
     - The second inverter of each control buffer in gm and loop_filter was
       named like its input port in lower case, and ngspice ignores case,
       so every AZ, OCA, OCB, SMP and RST buffer latched onto its own input.
     - serious
     - Inner nodes renamed (``az_buf`` and so on).
     - gm_loop runs to its end at every corner; every channel bench
   * - M1
     - The model took the input's charge as settled. At tt it read the
       mean codes 27.5 and 3.5 at +40 mV and -40 mV, a gain of 1, while the
       transistors read 0.98958, so the two differed by 1.05 % against the
       1 % row (the model on the tt parameters of the agreement bench of the
       clean-clone run of commit 5135cd7, with input_gain set to 1). X settles through the electrode's 10 kOhm for longer than the
       half-cycle blank, and the integrator sees the window average.
     - serious
     - The model scales the input's charge by input_gain, the window
       average over the settled value of the charge bench's balances
       (0.9935 at tt with the extracted array).
     - ``agreement`` at tt; ``tests/model.test`` (an input gain of 0.99
       takes 1 % off the gain)
   * - M2
     - The DAC fault of the schematic (MSB drawn with 8 units) cannot move
       the model, which reads its capacitances from the extracted array, and
       LVS stops it first.
     - minor
     - The model's own fault wires one MSB unit to bit 3 in the floorplan
       and in the schematic alike, so LVS matches and the bits have 15 and 9
       units.
     - the fault on ``linearity`` at every corner
   * - M3
     - A release of RST_N just before a falling CLK edge gave a reset of
       3.94 periods instead of at least 4, because the reset state started
       at half cycle 15 and the first wrap came one half cycle later.
     - minor
     - The reset state starts at half cycle 14, so every release gives 4
       to 4.125 periods. A release before a rising edge, as in every channel
       bench, is unchanged.
     - the logic bench (reset length after every cause)
   * - R16
     - The drawn array ran seven Metal3 bit lines 0.3 µm apart under every
       column: 101 fF between neighbouring bottom-plate nets, 117 fF from
       the MSB line to the CAC plate (extracted). DAC settling went from
       17.1 ns (schematic) to 26.8 ns at ss_cold and read 29.23 ns of 30 at
       ss, 1.08 V and 85 °C.
     - serious
     - Each column carries only the tracks of its own groups, on Metal3 and
       Metal2 in turn, with the MSB and CAC tracks at opposite edges and an
       AVSS Metal4 sheet under the plates. The worst pair is 12.1 fF and the
       MSB to CAC 15.3 fF; DAC settling reads 23.0 ns at ss_cold and
       25.1 ns at ss, 1.08 V and 85 °C (extracted, ``signoff sim`` of
       ``dac_settle`` on commit 41f477e). The array's ratio error rose from
       0.016 % to 0.027 % at tt, still far inside 0.2 %.
     - ``coupling`` bench of the input_array configuration, rows
       ``array_bit_coupling`` and ``array_msb_cac_coupling``;
       ``dac_settling`` and the new ``dac_settling_crossed``; ``array_ratio``
   * - R20
     - The noise bench counted its own source resistors and the pre-layout
       12 fF at X, 81.10 nV/rtHz at ff_hot, and the README blamed the
       extracted wiring for the stretch miss.
     - minor
     - The electrode's resistors are noiseless in the bench and X carries
       the routed 4 fF of the channel, with the array extracted. The bench
       prints the channel's own noise (the unchopped figure times √2 for
       the integration duty) beside the row at every corner: 68.9, 65.5 and
       78.5 nV/rtHz for the row and 97.5, 92.6 and 111.0 for the channel at
       tt, ss_cold and ff_hot (clean-clone CI run of b4fcc78), so the
       stretch goal is met at every corner.
     - ``noise`` at every corner (``vn_nv`` and ``channel_vn_nv``)
   * - R21
     - ``make core`` grepped netgen's "Circuits match uniquely", which
       netgen prints before "Property errors were found": an LSB unit of
       2.5 µm passed.
     - minor
     - ``make core`` needs netgen's final result line and fails on any
       property error.
     - ``tests/lvs.test``: the planted patch ``tests/faults/lvs_lsb_size.patch``
       on a copy of the tree fails ``make core``'s LVS step
   * - R22
     - XP carried 35.8 fF to AVSS and XN 23.8 fF, because columns 0 and 11
       (both side P) faced the ring's TopMetal1 straps.
     - minor
     - The sides are balanced: 40.02 and 40.03 fF (extracted), by raising
       XN. X then carries about 4 fF more than before, which the noise
       figure includes.
     - ``coupling`` bench, row ``array_x_balance``
   * - S1
     - The leaves' ports changed with the complementary controls while the
       block benches still wired the old ones: eight block benches, and the
       model and agreement benches built from them, stopped with "Too few
       parameters for subcircuit".
     - fatal for CI
     - Every block bench drives the complements, window and dump from its
       own sources with the same edges and impedance as their true lines.
     - the whole ``signoff run`` of the channel
   * - S2
     - The input driver kept eight ports but now takes CHA_N, CHB_N and
       ISO_N, so a bench still wiring CHA, CHB and ISO would run with the
       chopper off and no error (GA at 0 V where the bench wants it on).
     - serious
     - The charge, dac_settle and noise benches drive the complements.
     - ``input_ratio``, ``input_injection`` and ``noise`` against their
       earlier figures
   * - S3
     - ngspice ignores case, so the gm's inner node ``win`` (the inverter of
       WIN_N) was the WIN line itself: the sequencer's line and the inverter
       drove one net and the replica tail switch sat on the line, 46 µA a
       WIN edge from the line in a block deck, up to 112 µA with the two
       lines 0.5 ns apart. The same slip as C5.
     - serious for a chip, minor in simulation
     - The node is ``win_buf``. A check reads every leaf and fails on an
       inner node named like a port in another case.
     - ``tests/netnames.test`` (``scripts/netnames.tcl``)
   * - S4
     - The analog blocks now take 47 control lines in place of 24, and
       ``loop_logic``, the block that goes through the flow, did not bring
       out the new ones, so the simulated interface could not be built
       from the project's own logic. Nothing bounds the skew between a
       line and its complement.
     - serious for the chip block
     - ``loop_logic`` brings out every line, and the flow constrains all of
       its outputs (setup slack 1.01 ns, hold slack 0.13 ns, no route
       violation). The skew between a pair is not bounded yet: it belongs
       to the frontend macro and its pin table.
     - ``flow`` rows; the logic bench checks every complement and the
       decode at every half cycle
   * - S5
     - The ``d_cosim`` deck of ``make logic`` listed the old 30 nodes, so
       ``d_cosim`` only warned of 30/56 outputs and nothing checked the
       complements through the bridges.
     - moderate
     - The deck takes both output vectors and ``scripts/periodtable.tcl``
       checks every complement, WIN, WIN_N and DUMP_N against its controls
       twice a half cycle and fails on any level between 20 % and 80 % of
       the supply.
     - ``make logic``; ``tests/periodtable.test``
   * - S6
     - The plan's ports section and the tool notes still speak of one
       output vector of the sequencer and of the blocks' own buffers for
       every control.
     - minor
     - The project's own documents (doc/channel.rst, doc/logic.rst) describe
       the two vectors and the complements; the shared plan and notes were
       not edited here.
     - reading
   * - T1
     - A clean-clone ``.ci/run`` of 426a2c4 on two cores had finished 12 of
       its 22 channel transient runs at CI's 120-minute stop and needed
       about 175 minutes in all, so a two-core CI machine would refuse
       every landing.
     - serious
     - The complementary control lines, the comparator's one-gate edge
       detector and a 2.9 ns step limit cut the CPU of a simulated
       microsecond by 29 % (function bench at tt, side by side with the old
       channel), and the function bench stops after its last code. Not
       enough: the channel transients still need about 130 minutes on two
       cores (pending ``two_core_ci`` and ``function_cpu_per_us``).
     - doc/failures/ci-cpu-time.rst; the clean-clone two-core run of
       b4fcc78
   * - V1
     - Step 31 ns before the sample: the long NMOS cascodes passed window
       B's charge after it; third code 30, 1.125 LSB off (tt).
     - serious
     - Stacked cascode pairs; the SAR samples 17 ns after the park.
     - rows ``recovery``, ``recovery_crossed``, ``sample_late_charge``
