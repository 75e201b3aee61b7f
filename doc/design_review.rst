Design review
=============

These faults were found in the plan before any circuit was drawn, by working concrete cases
through it at the worst corner. A second reading of the plan and the specification added
cases 11 to 13. Each fault was fixed in the plan or in the first transistor circuit, or is
still open where the table says so. The last column names the row or bench that covers it,
and every row named here runs in CI through ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ss, 1.08 V, -40 C, high range. With its gate at VDD the hv cascode gets under 1 V of
       gate drive in the on phase and cannot carry the class E peak, so output power and
       efficiency miss.
     - serious
     - The cascode gate is lifted above VDD by a doubler clocked from the carrier, with
       rhigh from VDD as the floor and cmim coupling from the drain kept. The on-phase
       minimum is 1.45 V at this corner in the sign-off run on the schematic.
     - pout_hi, de_hi, pae_hi at ss; cbias_startup; tb_pa prints cascode_on_min_hi_v
   * - 2
     - The gate bypass ignored the hv device's own Cgd, so the drain pulled the cascode
       gate down to about 0.83 V in the on phase.
     - serious
     - 15 pF of cmim on the high cascode gate and 5 pF right at the low one, many times
       the coupling including Cgd.
     - tb_pa prints the cascode gate's on-phase minimum in both ranges
   * - 3
     - 50 kohm of rhigh into about 9 pF settles in 450 to 650 ns, longer than the
       measurement window, and a settled run would make CI too slow.
     - serious
     - The gate banks are precharged to VDD while en is low, the doubler carries the last
       few hundred mV, and the measurement window opens about 190 ns after en.
     - cbias_startup; the run time printed by .ci/run
   * - 4
     - 1.32 V at every corner. The drain peak puts 3.8 to 4.0 V on the hv device, and the
       mid node rises to 1.4 to 1.6 V at ff.
     - serious
     - 2.4 pF of cmim on the high mid node, and a clamp of one hv and one lv diode that
       holds the lift lower where thresholds are low. In the sign-off run on the schematic at 1.32 V the hv
       devices see at most 3.07 V and the lv devices 1.29 V.
     - vds_lv, vds_hv and vdg_hv at vdd = 1.32 at every corner
   * - 5
     - The network was that of a large choke, the drain did not switch at zero voltage, and
       the hv device alone overfilled the shunt capacitance.
     - serious
     - The feed inductor, trap and trim were retuned on the transistor stack. The stack now
       brings the whole shunt capacitance, so the cmim trim is at its minimum.
     - tb_pa prints drain voltage and slope at turn-on in both ranges
   * - 6
     - A 1/12 low segment saturates and its resistance spreads over corners, so the range
       step runs from 5.8 to over 11 dB.
     - serious
     - The low range is set by about 38 ohm of rppd under a lifted hv cascode of its own.
       In the low range the high segment's lv gate and cascode gate are pulled to vss.
     - range_step at every corner, range_step_mc
   * - 7
     - An inverter on the bare supply already has 1.32 V across its off device, and
       overshoot and bond ringing push it over.
     - serious
     - Buffer, gating, chains and pump clocks sit on a quiet rail through rppd and cmim with
       a standing drop when enabled. Disabled, the rail is switched off and a divider holds
       it near 0.8 VDD.
     - vds_lv, which takes every lv device in the macro; carrier_vds_lv
   * - 8
     - Enabled with no carrier, mismatch picks the switches' state. If on, 51 to 92 mA flows
       through L_feed and the next edge kicks the drain past breakdown.
     - serious
     - The buffer's rest level sits well above the second inverter's trip point, so its
       output rests low and every switch is off.
     - carrier_idle at every corner and 1.32 V (tb_carrier)
   * - 9
     - The switch gate is about 0.75 pF with overlap and Miller, not 0.5 pF, so the last
       driver stage gives 150 ps edges.
     - minor
     - The last stage is sized for 1.05 pF including wiring.
     - de_hi and pae_hi
   * - 10
     - en_req and range_req changing in the same cycle can start a burst in the old range.
     - minor
     - Range is loaded one cycle before en rises and held while en is high. pa_ctrl is not
       built yet.
     - logic_bench, pending
   * - 11
     - No row limited stress or supply current when the carrier stops or en toggles, and
       a buffer offset can keep the switch on after the carrier stops.
     - serious
     - Project rows on tb_carrier at every corner and 1.32 V: the three stress limits
       through carrier stops at four phases and an en toggle, and a no-carrier current of
       at most 2 mA. The current is met (1.02 mA at most), but the hv cascode sees up to 4.8 V
       after a stop and the three stress rows are still open.
     - carrier_vds_lv, carrier_vds_hv, carrier_vdg_hv (pending), carrier_idle
   * - 12
     - Every row can pass on the schematic while layout capacitance at the mid node or the
       cascode gate takes ss power under 7 dBm.
     - serious
     - The driver, switch and cascode bias get a drawn core with a configuration of kind
       analog, and tb_pa will use its extracted netlist. Not built yet.
     - pending (drawn core and its configuration)
   * - 13
     - Separate synchronisers on en_req and range_req can capture a one-cycle skew, so a
       whole burst runs in the old range.
     - serious
     - pa_ctrl must load range at least one cycle after the synchronised en_req is first
       seen high and raise en a cycle later. Its bench must skew the synchronisers by one
       cycle in both directions. Not built yet.
     - logic_bench, pending
