Design review
=============

The plan of the channel was reviewed before any design work by reviewers who
had only the specification and the plan. They worked concrete cases through
it (headroom, range, stability and start-up at the worst corner, the
sequencer's timing and the CPU time of the longest run) and reported only
faults that they could show. A second reading of the plan added cases C1 and
C2, and the first transistor runs added C3. The table keeps each case, what
was done about it and the test or run that covers it now. Figures come from
the schematic.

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
       bias) at every corner, rows ``headroom_vds`` and ``lop_resistance``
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
