Design review
=============

The plan was reviewed before design work by three reviewers who had no part in
it and were given only the requirements and the plan. One looked for faults in
normal operation, one at limits, errors and mode changes, and one against the
budgets. They worked by hand calculation from the kit's model files and ran no
simulation, so every threshold below is a hand estimate until the run named
with it confirms it. No requirement was eased.

R10 to R17 come from a review of the first converter's netlists and waveforms
and of the plan for the drawn core. R18 to R31 come from a review of the
signed-off converter (netlists, layout, extractions and waveforms) and of the
plan's sections on extraction over the MIM, the low-power front end and the
logic repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Top and mid resets to a 0.9 V common mode hardly conduct at ss_cold
       (NMOS gate drive 0.72 V against a threshold of 0.82 V to 0.94 V with
       body effect). Top settles with a 0.4 us to 0.7 us time constant
       against 250 ns of reset, so after a full-scale step the next code is
       100 to 180 LSB off. Mid also swung from 0.03 V to 1.77 V.
     - serious
     - VCM is 0.45 V and the top reset is a standard NMOS with 1.17 V of
       gate drive. The LSB sub-array does not sample. Its plates and mid sit
       at ground while sampling, so mid stays within 0 V to VREF and resets
       through an NMOS to ground. One input-only unit on the MSB side keeps
       the sampled charge equal to the DAC's 32 units.
     - ``reset`` bench at ss_cold (rows reset_top and reset_mid, 0.1 mV).
       ``adc`` bench with its levels in alternating sign order.
   * - R2
     - Input TGs turn off near the top of the input range at ss_cold. At
       0.855 V the NMOS has 0.765 V of drive against a 0.81 V threshold and
       the PMOS in a VDDA well needs about 1.0 V. Plates stall 2 to 20 LSB
       short at the +/-0.81 V levels.
     - serious
     - Input TG with an LVT NMOS of at least 0.5 um length and an LVT PMOS
       whose n-well is tied to VREF. The absolute input range is up to
       VREF + 0.3 V, where that well starts to conduct.
     - ``tg`` bench at 1.62 V at every corner (row tg_tau, 30 ns). ``adc``
       bench at ss_cold with its +/-0.81 V levels.
   * - R3
     - The driver PMOS, LVT but in a VDDA well, is off at ss_cold. With its
       well on VREF it has 0.12 V of overdrive, and a pull-up sized for a
       1.8 ns time constant slews for about 26 ns on the MSB step against
       15 ns. Decisions near the major transitions go wrong, which the
       static DAC rows cannot see.
     - serious
     - LVT driver PMOS with its n-well on VREF, sized for slew at ss_cold
       (about 80 uA for the 16-unit group, binary below).
     - ``step`` bench at ss_cold (row dac_step, 0.25 LSB at the comp_clk
       edge). ``adc`` bench levels a few LSB either side of the quarter, half
       and three-quarter transitions.
   * - R4
     - The bridge equation left out the bridge's own parallel parasitic and
       mixed C0 with C0'. With 2 % across every MIM a bridge built like a
       unit gives -0.61 LSB at all 31 rollovers, and the equation as first
       written gives 0.63 LSB.
     - serious
     - The bridge is sized as the total mid-to-top capacitance
       Cb = C_L*C0M'/(32*C0L' - C0M'), with MSB-side and LSB-side parasitics
       kept apart. The array is checked by the weight of d5 against the LSB
       sub-array with its termination.
     - ``weight`` AC bench at every corner (row d5_weight). The bridge
       equations are tested against a hand-solved two-node network with
       different MSB-side and LSB-side parasitics (tests/test_bridge.py).
   * - R5
     - No budget covered coupling from top to the LSB-side bottom-plate nets.
       Each fF adds 1/1.69 LSB to its bit, so 0.34 fF in all fails the model
       agreement row.
     - major
     - A budget of 0.08 fF from top to each LSB-side net, routing that keeps
       those nets away from top, and a model that takes each bit's weight
       from AC runs of the netlist.
     - ``bridge`` bench at every corner (row bridge_top_lsb_coupling,
       0.08 fF from top to each LSB-side plate net) on the extracted array,
       which reads 0 fF because the LSB plate nets stay 15 um or more from
       every top conductor. The model (``model`` bench) adds each top
       coupling to its plate net's weight, and row model_agreement holds it
       to the transistor rollovers at every corner.
   * - R6
     - The mismatch budget assumed two averaging arrays, but the DAC bench
       was not said to be differential. Judged per array the 38-of-40 row
       fails with about 21 % probability. The bridge's own mismatch was
       missing.
     - major
     - The ``dac`` bench takes rollover_dnl_lsb and rollover_pass on
       topp - topn with the N array on the complement code, and logs each
       array's own worst. Bridge mismatch is in the budget.
     - 40-run ``dac`` set at ss_cold (row dac_mismatch_yield), and
       ``make montecarlo``: 2000 runs of the model with the bridge's own
       mismatch give a yield of 1.000 at 0.5 LSB and a midscale sigma of
       0.108 LSB against 0.094 LSB for the 40 transistor runs
       (doc/model.md).
   * - R7
     - Ca is fixed while C0 follows the MIM corner (53.0 fF, 61.3 fF and
       45.5 fF at tt, ss_cold and ff_hot) and the wiring does not, which
       moves the rollover by -0.07 LSB at ss_cold and +0.10 LSB at ff_hot.
     - minor
     - Cb is centred between the ss_cold and ff_hot targets, and the
       rollover budget is split into corner drift, drawing, mismatch and
       coupling.
     - ``dac`` bench at ss_cold and ff_hot. ``bridge`` bench (rows
       bridge_step_typical and bridge_step_extremes).
   * - R8
     - kT/C was taken on the 3.3 pF total, while the sample is set by the top
       node (about 1.7 pF, 72 uV differential), and the input load at
       ss_cold was larger than stated.
     - minor
     - Noise from the top-node capacitance at each corner, and TGs sized
       with the ss_cold load.
     - ``tg`` bench. The ``model`` bench takes kT/C on the whole extracted
       top node at each corner: 78 uV differential at ff_hot, 66 uV at tt
       (doc/model.md).
   * - R9
     - With N on the complement and both terminations grounded, zero input
       converts to 511 and every threshold sits at an odd multiple of half an
       LSB.
     - minor
     - The transfer is stated as built, code = floor(vdiff/LSB + 511.5), and
       the SAR reference model and the Python tests use it.
     - ``tests/test_linearity.py``, and ``sar_tb`` (row logic_bench), whose
       reference model reads 511 at 0 V, 512 at +0.88 mV and 510 at -0.88 mV
       in ``tests/test_sar_tb.py``. The ``adc`` bench's codes equal the
       reference at its eight levels at every corner, +4 LSB and -3 LSB among
       them. Transistor conversions at 0 V and +/-0.88 mV are not run:
       +/-0.88 mV lies 0.001 LSB from a transition, so one conversion there
       reads the comparator's offset rather than the transfer.
   * - R10
     - Every StrongARM reset pulls the low preamp output to -1.0 V and lifts
       the other to 1.24 V, and the top difference moves by about 0.08 mV
       before it returns (adc run, tt). The comparator benches fed the inputs
       from 1 kohm into 1.8 pF, which soaks up kickback that the floating top
       plates keep.
     - major
     - The ``comp`` and ``comp_offset`` benches reach each input only through
       a MIM of the 33 MSB-side units from a driven plate node, with top reset
       to VCM by a reset like the array's and then floating. A first run
       measures the divider (0.908 at tt) and scales the plate step so top
       sees 0.9 mV. Resolve time moved by under 0.003 ns (0.579 ns at tt,
       0.809 ns at ss_cold), the top difference left at the next decision is
       under 0.0012 mV at every corner and crossing, and the offset sigma is
       3.19 mV at ss_cold over 40 samples (schematic), so the comparator was
       not changed.
     - ``comp`` bench (row comp_resolve, with preamp_min_v, preamp_max_v and
       kick_residue_mv printed) and ``comp_offset`` bench (row comp_offset).
   * - R11
     - samp rose on the cycle-15 falling edge but rst only on the next rising
       edge, so the floating top plates followed the plates back to the
       input, to -0.27 V and +1.20 V at tt.
     - minor
     - rst rises with drv falling on the cycle-15 rising edge, before samp
       rises. The lowest top voltage then came from the bit-8 trial after a
       full-scale input (-0.368 V at ss_cold), through driver skew, which a
       slower pull-down gate in the decoder removed. On the extracted array
       top stays within -0.179 V and 1.044 V at every corner.
     - ``sar_tb`` (samp rising with rst low or drv high). ``adc`` bench
       rows top_low (-0.3 V) and top_high (1.9 V) at every corner.
   * - R12
     - When samp falls, the floating network of top and the MSB plates dips
       below ground, and the input gate could conduct again.
     - minor
     - No change. The plate dip up to the first trial is -0.212 V at tt,
       -0.243 V at ff_hot and -0.170 V at ff, 85 C, 1.62 V on the schematic,
       and -0.166 V at worst (ff_hot) on the extracted array, while top stays
       at 0.19 V or more, so nothing on top conducts and the held charge is
       kept. The input NMOS conducts only in weak inversion, which changes
       plate charge alone.
     - ``adc`` bench figures plate_dip_v, top_dip_v and gate_charge_fc at
       every corner and crossing (doc/notes/samp-fall-plate-swing.md).
   * - R13
     - The dac deck spelt out its 64 codes as 325 lines of expanded PWL.
     - minor
     - benches/dac_codes.py holds the code table and writes
       benches/dac_codes.inc. The figures are unchanged (0.0042 LSB at tt
       before and after).
     - ``tests/test_dac_codes.py`` (committed output equals the generator's,
       deck reads the same codes). ``dac`` bench at every corner.
   * - R14
     - Coupling from top to the MSB plate strips was not budgeted. A top line
       crossing a bare plate strip adds about 0.15 fF (0.09 LSB) a crossing,
       and straight strips cross about as many lines whatever their group's
       size, so the added weight is not in proportion to the units and no
       bridge can remove it.
     - serious
     - Plate strips run on met2 under the units, where each unit's own met3
       plate shields them, and leave the block downwards to buses under the
       ring, so no top strip crosses them. The first drawn array still showed
       a coupling out of proportion (plate9 and plate4 at 1.08 fF a unit
       against 1.16 fF for the rest, -0.8 LSB at midscale), because the met4
       strips stopped halfway across the outer columns. Every strip now runs
       across every unit, and the largest group excess is 0.049 fF
       (doc/bridge.md).
     - ``bridge`` bench row bridge_msb_excess (0.05 fF) on the extracted
       array. ``dac`` bench at every corner in signoff/cdac.toml.
   * - R15
     - A model that takes its bit weights from AC runs of the same netlist
       equals the transient by linearity, so the agreement row could not
       fail and the charge equations would never be tested.
     - serious
     - The model computes every weight from the charge equations with the
       extracted capacitors and the corner's MIM value from an AC run of one
       unit, and compares its rollovers with the transient of the extracted
       transistor DAC.
     - Row model_agreement at every corner (0.010 LSB worst, ss_cold), and
       ``tests/test_model.py``, where a copy of the model with R4's slip
       planted reads 0.40 LSB against the extracted array's tt rollovers.
   * - R16
     - The kit's KLayout device generators import gdsfactory and kfactory,
       which the kit's Python lacks, so a layout script built on them stops
       inside make.
     - major
     - layout/cdac.py draws every device, contact, tap and MIM with its own
       small functions on klayout.db alone.
     - DRC (KLayout and Magic) and LVS (netgen) of signoff/cdac.toml in CI,
       on the GDS that ``make layout`` draws in a clean clone.
   * - R17
     - Once cdac has its layout key every bench simulates the extraction, so
       a slip planted in spice/bpswitch.spice reaches no simulated figure.
     - minor
     - The DAC slips are planted in the bridge size that the layout script
       reads (fault_circuit_dac) and in the layout script itself
       (fault_layout), each rebuilding the GDS.
     - The two [[fault]] entries of signoff/embis.toml, caught by the
       bridge_step_typical row. The fault that must move a model figure
       (fault_circuit_model) is planted in the preamplifier, which stays
       schematic, and is caught by the enob row.
   * - R18
     - The kit's Magic technology file orders the MIM planes after metal5, so
       met4 drawn over a capm is extracted as coupling to the met3 plate under
       it. The first drawn array read chi = 2.2 % (18.6 fF from top to plate9)
       and 0.75 fF from mid to top over the bridge, and the bridge sized on
       that steps by -0.22 LSB at every rollover with the MIM plane where
       silicon has it.
     - serious
     - met4 runs only in the channels and reaches every capm, units, dummies
       and bridge alike, through one identical via3 pad. The shielded bench
       extracts the array again with the planes in order (and the capm given
       met4's coupling, which the kit's file leaves out), in the nominal and
       the corner's style, and the bridge is centred on it. signoff/pending
       keeps a 'tool:' row for signoff's own pex.
     - ``shielded`` bench at every corner: rows shielded_step_typical
       (0.005 LSB), shielded_step_extremes (0.008 LSB worst, ff_hot) and
       shielded_agreement (0.008 LSB worst, ff_hot). ``dac`` bench in
       signoff/cdac.toml.
   * - R19
     - The bridge MIM stood alone, so an edge bias of 10 nm peculiar to it
       (about 0.2 fF, 0.11 LSB) could not be seen by any extraction or model.
     - major
     - The bridge sits on the unit grid between the blocks with dummies on
       all four sides at the unit spacing, and is kept within 3 % of square
       by the centring (5.155 um x 5.060 um).
     - The redrawn layout and its picture (doc/cdac_layout.png), DRC and LVS
       of signoff/cdac.toml, ``bridge`` and ``shielded`` benches.
   * - R20
     - benches/dac.sp set reltol=1e-3 and trtol=20 after signoff's
       reltol=1e-4, and a tighter tolerance moves a rollover by up to
       0.008 LSB, as large as the model agreement figure.
     - minor
     - The deck takes signoff's tolerance and keeps gear integration. A dac
       run then takes about 100 s of CPU against its 30 s budget, which is
       recorded and not eased (doc/notes/dac-bench-tolerance.md).
     - ``dac`` bench and row model_agreement at every corner. doc/model.md
       gives the solver floor: at reltol=1e-5 no rollover moved by more than
       0.0002 LSB.
   * - R21
     - The MSB excess row was judged group by group, but a major rollover
       switches several groups at once. On the first drawn array group 9
       against 8+7+6+5 read -0.074 fF and group 8 against 7+6+5 -0.073 fF.
     - minor
     - The row also holds every group against the lower groups that switch
       off as it switches on (9, 8, 7 and 6) to 0.05 fF.
     - ``bridge`` bench row bridge_msb_excess (0.020 fF worst on the redrawn
       array), ``tests/test_bridge.py`` with the worst picked in both orders.
   * - R22
     - The weight bench's AC source on VREF also reached top through the
       top-to-vref wiring, shifting d5_error by -0.025 to -0.034 LSB.
     - minor
     - The bench subtracts a run with every bit low, which carries what
       VREF puts on top through the wiring alone.
     - ``weight`` bench at every corner (row d5_weight).
   * - R23
     - signoff extracts the wiring once, at nominal, for every corner, while
       CpL is 20.3 fF at hrhc and 14.2 fF at lrlc against 17.1 fF nominal.
     - major
     - The shielded bench extracts in the corner's style (hrhc at ss_cold,
       lrlc at ff_hot), and the bridge is centred on those two extractions.
     - ``shielded`` bench rows shielded_step_extremes at ss_cold and ff_hot.
   * - R24
     - Icarus takes an unknown if-condition as false, so the reset test
       missed an unreset internal register (``requested``).
     - minor
     - After each reset the reset test reads every register of sar_ctrl by
       hierarchical reference and counts any unknown bit.
     - Row logic_reset. ``tests/test_sar_tb.py`` applies
       tests/slips/requested_reset.patch (the reset of ``requested``
       removed) to a copy and requires unknown bits.
   * - R25
     - comp_clk comes out of a nor2b gate on clk whose enable no timing check
       covered (0.32 ns of margin at the fast corner, by hand).
     - minor
     - The nor2b stays. flow/constraint.sdc sets two data checks at its
       enable against its clock input (hold on the rise, setup on the fall),
       and sar_flow prints the gating slack at both corners.
     - ``sar_flow`` rows logic_gating_slow and logic_gating_fast (0.980 ns
       and 0.328 ns, both hold, in ``make flow``).
   * - R26
     - The power row sums VDDA, VREF and VCM and leaves out VDDD, which feeds
       the 26 kit buffers inside embis_adc that drive the DAC controls.
     - minor
     - The adc bench prints the VDDD power on a line of its own, beside the
       analog power split by block. VDDD stays outside the power rows.
     - ``adc`` bench, power_vddd_mw at every corner (2.2 uW at tt in the CI
       run on commit 601db1d).
   * - R27
     - The kit's clock-gate cell ANDs CLK with a latch that is open while CLK
       is low, so on the inverted clock reset cannot clear it (sar_tb with
       its functional model: 67 failures and one unknown output).
     - major
     - The nor2b gate stays and its gating check is constrained (R25).
     - sar_tb, its reset test and sar_flow.
   * - R28
     - fault_circuit_model patched the preamplifier loads at 24 um, so its
       hunk no longer applies once the loads are near 96 um, and the entry
       would fail as uncaught.
     - major
     - The patch is rebased on the 96 um loads (960 um, ten times the
       resistance). layout/preamp.py takes every size from
       spice/preamp.spice, the loads as four series segments of l/4 each,
       and the entry rebuilds build/preamp.gds, so the patched length reaches
       the extraction that every bench simulates.
     - fault_circuit_model in CI, caught by spec:enob (-0.009 bits at
       ff_hot in the CI run on commit e95ea83, whose extraction held the
       960 um loads, preamplifier gain 0.001 or less at every corner).
   * - R29
     - The stock extraction is nominal at every corner, so a row comparing it
       with the shielded one in a corner style fails at both extremes by
       construction.
     - major
     - The shielded bench extracts in the nominal style as well, and the
       agreement row compares like with like. The corner styles serve the
       centring and the step rows.
     - ``shielded`` bench row shielded_agreement at every corner.
   * - R30
     - benches/bias.sp printed startup_us = 1000 for a tail outside 20 uA to
       200 uA, so a 15-unit tail of 1 uA units (11.5 uA to 25 uA) failed the
       start-up rows although it starts in 0.15 us.
     - minor
     - The window is 5 uA to 50 uA. The bench also prints the bias cell's
       own supply current and the start-up inverter's output once running.
     - ``bias`` bench row bias_startup at every corner (tail 15.2 uA,
       10.0 uA and 21.7 uA at tt, ss_cold and ff_hot in the CI run on
       commit 601db1d).
   * - R31
     - plate4 to plate0 all switch together at each rollover, so five nets
       each at the 0.08 fF limit would add 0.24 LSB to every rollover.
     - minor
     - The row holds the sum over plate4 to plate0 to 0.08 fF.
     - ``bridge`` bench row bridge_top_lsb_coupling (0 fF on the redrawn
       array).

The reviewers found sound: the LSB of 1.758 mV, the 16-cycle schedule with no
overlap of rst, samp and drv, the SR latch holding through the StrongARM
reset, DAC settling once the drivers have overdrive, analog power near
0.2 mW, reference charge through 20 ohm, hold leakage at ff_hot under 0.01
LSB, midscale mismatch of about 0.115 LSB, a comparator pair offset of 2.7 mV,
bias headroom at ss_cold, numerical accuracy and the CPU time of CI.
