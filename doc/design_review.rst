Design review findings
======================

The driver follows the plan as fixed after "Design review of the
architecture". That review worked concrete cases by hand and found nine faults
(R1 to R9). A second review of the fixed plan found three more cases (S1 to S3).
We keep both lists here, each case with the test or run in this repository that
covers it.

Every bench named below runs at all eleven corners on the extracted netlist in
``signoff run signoff/csc_driver.toml``. Where a test or run is not built yet,
its row in ``signoff/pending`` keeps the sign-off open, and the table says
pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The correction pair injected at Y and Y' with its body at VSS. Y idles
       at 2.0 V to 2.2 V and reaches about 2.45 V on 1 bits, so the pair's DB
       voltage is past 1.95 V before any data and its DS voltage is past it
       during data. The correction also reached OUT only weakly through ro11,
       and inverted.
     - critical
     - An nfet pair fed from vcore injects the correction at X and X'. Its
       drains stay below 1 V, and the correction passes through the full path
       gain with a known sign.
     - prbs, whose vpair_max names the device and pair that set it. The
       correction pair itself is pending with the offset-correction loop.
   * - R2
     - With M10 as the only load on X, gm10*R_Y locks the swings at X and Y.
       Moving X by the 0.19 V that M11 needs allows Y only about 0.6 V, which
       asks for an M9/M10 gate near 2 V, above vcore. With a gate that vcore
       can supply, either the swing falls to 1.4 Vppd or Z reaches 2.6 V. The
       X pole was 3 to 5 GHz, not the 5 to 10 GHz budgeted.
     - critical
     - R_X loads X to vcore. M10 runs at high overdrive so that gm10*R_Y stays
       near 2, and a standing current in R_Y sets the level of Y apart from
       its swing. The M9/M10 gate (near 2.2 V) is biased from VDD. The sizer
       chooses these together and checks the Z window at both output levels.
       The bandwidth budget was corrected.
     - prbs, and ac (gain_db, bw_ghz), which includes tt_hot and sf_cold.
       The first cut returns R_X to VDD and adds a diode replica of M11 at X,
       and the gate bias comes from a replica of the X-node path fed by VDD
       and ``ibias`` (note "Driver sizing, first cut", section Circuit).
       Pending: the sizer and its tests, and the DC sweep of the differential
       input that prints X, Y, Z, OUT and the DS and DB pairs of M9 to M14.
   * - R3
     - With VDD up and vcore or ibias absent, as in a normal power-up with
       3.3 V first, R_Y carries no current. Y sits at 3.3 V and Z near 2.8 V,
       which puts 2.8 V to 3.3 V across M11, M9/M10 and the correction pair.
     - critical
     - The M9/M10 bias and a standing current in R_Y come from VDD, so the
       stack is protected whenever VDD is up. The datasheet states the
       supported power sequences. New locked row powerup_stress.
     - powerup (vpair_max, row powerup_stress): VDD first with 1 us and
       10 ns ramps, vcore first, ibias open, and power-down with VDD first and
       with vcore first.
   * - R4
     - At gm/ID 10 the input pair steers its whole tail at 0.5 Vppd, so R_Y
       loses its current on long runs, Y rises to about 3.2 V and Z to about
       2.6 V. Y also follows the resistor corner (R_Y from 276 to 388 ohm
       moves it by 0.45 V), and the Z window cannot hold at both fs_hot and
       sf_cold.
     - major
     - The input pair is degenerated so that R_Y keeps more than 3 mA at the
       worst corner. The tail is derived across a res_high_po replica of R_Y,
       so the drop in R_Y does not follow the resistor corner. The sizer
       reports Y and Z at both output levels at every corner.
     - prbs, which includes fs_hot and sf_cold. The first cut has no
       degeneration: RS, from Y to VSS, makes Y a divider of VDD, so the level
       of Y holds with no current in M9 and does not follow the resistor
       corner. The tail follows 1/R through a res_high_po from VDD. Pending:
       the tail replica of R_Y, the agreement study's node table, the DC
       sweep of the differential input and a sizer test just past the Z
       bound.
   * - R5
     - The offset row solves an operating point, which gives the same nulled
       output for negative and for positive feedback. The ac bench sits far
       above the loop corner and one PRBS7 period is too short to see a
       reversed loop diverge, so a reversed loop would pass.
     - major
     - A probe loop-gain bench through the driver (offsetloop.pm_deg, at
       least 60 degrees, 0 or less for the wrong sign), locked as
       offset_loop_pm. A transient from precharged integrator capacitors must
       settle below 15 mV.
     - Pending (``csc_driver:spec:offset_loop_pm``): the offsetloop bench,
       its broken-loop second simulation at one corner, and the fault
       loop_polarity_swapped.
   * - R6
     - A fixed Y at the CSC's DC level keeps every pair below 1.95 V at
       3.5 Vppd (vpair_max about 1.85 V at tt), because at tt a fixed gate
       holds both stress and saturation up to about 4 Vppd. The y_node_fixed
       fault and the fixed-gate comparison would then show nothing, or fail
       on another device.
     - major
     - The design target is 4.0 Vppd. The fixed-gate level is the one that
       the sizer's saturation rule gives. The comparison sweeps 2.0 to
       4.5 Vppd at five corners. A fault not caught at the driver's swing
       stays a listed miss, and no level is chosen to make it fail.
     - Fault y_node_fixed, which holds each gate of M13 and M14 at the
       fixed-gate rule's lowest corner level, 2.23 V, through its own divider
       and MIM decoupling (note "Driver sizing, first cut", section
       Fixed-gate level). At the specified 0.5 Vppd input it raises
       vpair_max at most to 1.821 V (sf_cold, CI run of commit 7ba5fb7),
       so it is not caught and stands
       in the pending list with that figure. Pending: the fixed-gate
       comparison study.
   * - R7
     - Three transient benches at eleven corners, at the plan's cap of
       3 minutes each, take 99 CPU-minutes, and a PRBS run from an unsettled
       loop needs 0.8 us of settling. CI would not finish within 60 minutes
       on 2 cores.
     - major
     - Each transient takes at most one CPU-minute on the extracted netlist
       and starts from a settled operating point. Long forms run only in
       ``make characterise``. CI prints the time of every stage, and our own
       step fails CI past 55 minutes.
     - The stage times printed by ``.ci/run`` on every full run.
   * - R8
     - Pull-ups of 37 um carry 540 uA/um at the cold res-low corners, past
       the kit's 500 uA/um. Sized for the preferred 100 uA/um instead, the
       200 um of poly put 0.85 to 1.1 pF on OUT and the output pole fell to
       2.0 to 2.65 GHz.
     - major
     - 12 to 16 segments of 5.73 um (69 to 92 um), about 240 to 320 uA/um at
       peak. The output-node capacitance is budgeted per corner, and the
       datasheet states the departure from the preferred density. New locked
       row pullup_density.
     - prbs (jpoly_max_ua_um, row pullup_density), and ac, which includes
       the high-cap corners. Pending: a sizer test just past 500 uA/um.
   * - R9
     - The loop drives k*Vout + Vos to zero, so the OTA offset reaches the
       output as Vos/k. At an OTA input common mode of 0.9 V (k = 0.39) the
       OTA term alone is 10.4 mV and the total 16 mV, over the 15 mV row. The
       divider's mismatch budget also hid about 11,000 um2 of resistor and
       200 fF on OUT.
     - major
     - An NMOS-input folded cascode at an input common mode near 1.2 V
       (k about 0.5), designed for 2 mV mean plus 3 sigma. Means add linearly
       and sigmas in root-sum-square. The divider is sized from the kit's
       matching coefficient, with its top resistor in eight or more segments.
     - Pending: fc_ota and its sign-off, the driver offset Monte Carlo with
       the loop closed (``csc_driver:spec:offset``), and the test patch that
       adds a known offset at the OTA input and must move vos_out by that
       offset over k.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - Case
     - Failing case
     - Test or run
     - Status
   * - S1
     - With both inputs low (upstream stage off) the input pair carries no
       current. R_X pulls X and X' to vcore and M9/M10 cut off, so Y rises to
       the idle level set by the VDD-side bias. M11/M12 turn hard on and pull
       Z low, M13/M14 see a VGS above 1.95 V and the supply current passes
       100 mA. A lost tail bias does the same.
     - powerup, cases fault_inputs_low (both inputs held at 0 V) and
       fault_tail_lost (the tail reference nt pulled to VSS while VDD, vcore
       and ibias stay up). The bench fails fault_tail_lost unless the tail
       current falls below 5% of its level. We ran
       ``signoff sim signoff/csc_driver.toml powerup --corner NAME`` at each
       of the eleven corners on the extracted netlist with its wiring
       shorted, at commit fd35bf1 on 2026-12-20. The tail current fell from
       6.7 mA to 10.7 mA to below 0.01 uA at every corner. The largest
       vpair_max was 1.859 V in fault_inputs_low and 1.869 V in
       fault_tail_lost, both at sf_hot on the gate and source of M13.
     - Fixed for stress. A diode-connected 1/25 replica of M11 at X and X'
       (MD, MDB) clamps X, so M11 mirrors the current into X instead of
       turning hard on. Before fd35bf1 the case fault_tail_lost ramped ibias
       to 0 and only repeated ibias_open, because the tail is fed from VDD
       through RT. No bench prints the supply current in these faults, so
       the figure that the datasheet must state is still to be measured.
   * - S2
     - After a long idle input the offset loop holds a correction current,
       which adds to the pair current at the first opposite bit. The
       excursion at X doubles, one of M9/M10 cuts off, Y rises and Z passes
       1.95 V. The rule for the loop is that the correction current is
       limited to the driver's 3-sigma offset plus a stated margin, the limit
       is included in the Z window, and the PRBS stress check runs with the
       integrator at both limits.
     - Pending with the offset-correction loop
       (``liastack:offset_correction_limit``).
     - Not built yet. The rule is part of that pending row.
   * - S3
     - The stress benches saw only absolute pair voltages, so a forward-biased
       body went unseen. With vcore up and VDD at 0 V, R_X lifts X, which is
       the isolated p-well of M10, and both its p-well to drain and p-well to
       deep n-well junctions conduct.
     - vbody_fwd_max in prbs and in every powerup case, held by the rows
       body_forward (prbs.vbody_fwd_max at most 0.3 V) and
       powerup_body_forward.
     - Fixed for the case as found. R_X returns to VDD, so the driver core
       draws nothing from vcore and vcore first forward biases nothing. The
       signed check found another case: when VDD falls in 10 ns the isolated
       p-wells lag and stand up to about 0.4 V above the deep n-well. That
       case is open in ``csc_driver:spec:powerup_body_forward``.
