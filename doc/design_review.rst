Design review
=============

The table holds every finding of the plan's design reviews (R1 to R25), the two cases of the second review (6.1,
6.2), the four holes found in the review of the first landing (H1 to H4) and the seven found in the review of issues
8 to 12 (H5 to H11), and two faults filed as issues (I30, I31). Severity is high where a wrong cell or block could be
signed off or shipped, medium where a correct design is refused or a sign-off cannot be judged or finished, and low
where only cost is at stake. An open row stands in signoff/pending under the key named, and the issue that will
close it is given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - centroid check on a series device, the Vb diode or a resistor string
     - medium
     - one partner rule over whole devices, in lib/pattern.tcl and checks/layout.py
     - tests/pattern.test, tests/diffpair.test, tests/resarray.test; tests/test_layout.py series, cascode, resistor, parallel-string, tail and p-cell fixtures
   * - R2
     - committed views compared with themselves, and CI built nothing
     - high
     - generators write build/views/, only ``make views`` writes views/, .ci/run runs ``make`` first
     - [[rebuilt]] in signoff/primitives.toml; tests/build.test
   * - R3
     - cells outlined at the ring's edge cannot abut
     - high
     - prBoundary with a halo of whole tracks, n-well to the boundary, bare substrate beside a p-tap
     - signoff DRC of the four abutted pair cases
   * - R4
     - the checker had no resistor, well or implant layers
     - high
     - layers read by name from the kit's sky130A.lyp at run time
     - tests/test_layout.py resistor, p-cell and missing-layer cases
   * - R5
     - two cases under one cell name, or a '/' in a name
     - medium
     - names encode every argument, a repeated name is refused
     - tests/pattern.test; tests/build.test
   * - R6
     - a zero-current reference passes rows 2, 3 and 6a
     - high
     - nodeset on the labelled bias nets and a dead-output guard in every bench
     - benches/dc.sp, supply.sp, rout.sp, swing.sp, mc.sp, tempco.sp, psrr.sp and startup.sp with
       benches/guard.spice; faults output_drain_open on row 2 and startup_drain_open on row 6;
       tests/bmref_bench.test and tests/startup_bench.test, which holds a stub that keeps its zero state after the
       ramp only because the bench sets the nodeset nets to 0 V
   * - R7
     - start-up figures pass a reference that never starts or collapses
     - high
     - stop at tramp + 200 µs, t90 from the last sample below 90 %, isu the larger of two readings
     - benches/startup.sp; tests/startup_bench.test (crossings either side of 20 µs, a dip after the ramp, a run
       that never reaches 90 %, isu from the end and from the reference in both orders) with the planted bugs
       startup_t90_first and startup_isu_signed; fault startup_drain_open on row 6
   * - R8
     - the bmref sign-off does not fit 35 minutes
     - medium
     - terms timed on the extracted block before layout, the bmref line a sum of measured terms
     - open, scope:budget:bmref (issue 19)
   * - R9
     - a series-stack start-up of 1 500 units
     - medium
     - the start-up is capped and its area allotted
     - doc/startup-study.md: the chosen start-up has 2 units in 168 µm²
   * - R10
     - six faults rebuilt every case
     - medium
     - one fault entry per fault and primitive on one fixed cell
     - signoff/primitives.toml, 37 [[fault]] entries on the mirror, cascode, ring, differential pair and resistor array, each caught
   * - R11
     - about 95 case cells against a cap of 60
     - medium
     - a case table with dummies 1 and 2 alternating
     - tests/cases/cases.tcl, 57 cells
   * - R12
     - no budget for one design iteration
     - low
     - one block iteration of at most 10 minutes
     - open, scope:budget:bmref (issues 18 and 19)
   * - R13
     - the plan's block faults were not the specification's three
     - high
     - rs_half_length, startup_drain_open and cascode_gate_short as layout patches
     - startup_drain_open on the schematic (signoff/bmref.toml, caught at every cold corner); the layout patches
       are open, scope:fault:rs_half_length, startup_drain_open, cascode_gate_short (issue 19)
   * - R14
     - no Verilog-A hand-over view
     - medium
     - models/bmref.va compiled by OpenVAF and compared with the block
     - open, scope:view:veriloga (issue 21)
   * - R15
     - no run at the corner crossings
     - high
     - the shortest benches once at each crossing
     - open, scope:study:corner_crossings (issue 19)
   * - R16
     - a static start-up bleed cannot meet row 6b within the area
     - medium
     - a start-up released by the reference's own current, at most 60 units
     - doc/startup-study.md: the chosen start-up conducts only while the core's bias sits near the zero state, 0.81 nA
       at most once settled; the conventional candidate settles at 1.8 to 2.3 µA
   * - R17
     - the cascode gate short fails row 4 only through the guard
     - medium
     - row 4 entry run on the patched schematic first, a second entry on row 1
     - run on the schematic, doc/bmref-schematic.md: row 4's own figure stays at 0.54 % to 0.61 %, listed as
       bmref:faults:cascode_gate_short; row 1 catches it; the layout patch is open, scope:fault:cascode_gate_short (issue 19)
   * - R18
     - a 5 µA guard fails a working block at the cold corners
     - medium
     - the block's guard at 1 µA, in one place
     - benches/guard.spice, included in every bmref bench by signoff/bmref.toml; tests/size.test
   * - R19
     - the Verilog-A comparison cannot see Rout or the slopes
     - high
     - Rout by row 3's method and the four slopes each within 20 %
     - open, scope:view:veriloga (issue 21)
   * - R20
     - gate_turn on a resistor array has no orientation to break
     - medium
     - a resistor's orientation is its body's current direction
     - fault gate_turn_resarray (tests/faults/res_body_turn.patch); tests/test_layout.py fx_ori_res_d1
   * - R21
     - a stuck injector passes as a negative current
     - high
     - isu, the guard and t90 compare magnitudes, a 1 µA self-test
     - benches/startup.sp; tests/startup_bench.test (a VSSU current of either sign, the self-test with the planted
       bug startup_selftest_scale)
   * - R22
     - supply dips to 1.0 V and 1.4 V recover with no start-up, so they cannot show one that fails to re-arm
     - high
     - dips to 0 V, 0.5 V and 0.8 V at the five cold corners, judged by t90 from the end of the return
     - doc/startup-study.md, Supply dips: the chosen start-up recovers from all 30 dips, and the core with no start-up
       stays dead after 24 of them
   * - R23
     - a false high-current state passes row 6, and NRS is not guarded
     - high
     - a labelled bias net outside VSS - 0.3 V to VDD + 0.3 V is a false solution, solved once more by source
       stepping and failed where it stays; each output's last transient sample within 10 % of its reference
     - the false-solution guard of every bmref deck on all eight labelled nets with NRS and ND2;
       tests/bmref_bench.test (bmref-*-false-*, and the 3.57 V point at ss_hot_rlow on the block without its
       start-up as bmref-dc-false-schematic); benches/startup.sp judges its last sample, NRS never below VSS, and
       holds each output within 10 % of its reference by signed value; tests/startup_bench.test (ten times the
       reference, each net just inside and past the window, NRS at -10 mV)
   * - R24
     - a run that ngspice stops could read as a dead start-up or as a fault's catch
     - high
     - the start-up bench prints an error line and no figure where the run ends early
     - benches/startup.sp (startup_stopped); tests/startup_bench.test, a stub that ngspice cannot integrate past
       50.25 µs
   * - R25
     - the area lines no longer held
     - low
     - lines restated from the drawn cells, the start-up capped at 3 300 µm², the wiring measured in the floor plan
     - the start-up takes 168 µm² (doc/startup-study.md); the floor plan is open, scope:stretch:area (issue 18)
   * - 6.1
     - start-up current bypasses VSSU
     - high
     - every start-up current returns through VSSU (doc/startup-study.md)
     - block/bmref.spice: both units' drains on VSSU; benches/startup.sp measures isu there
   * - 6.2
     - row 5 passes when every Monte Carlo sample is dead
     - high
     - a dead sample prints no figure
     - fault mc_dead_output on mirror_mismatch; benches/mc.sp for bmref, tests/bmref_bench.test
   * - H1
     - a ring without contacts passes, tied through the substrate
     - high
     - the ring tie is traced through its own contacts and metal only
     - faults ring_contacts_removed_mirror, _cascode, _ring; tests/test_layout.py
   * - H2
     - a unit moved 5 nm or 10 nm along its row passes
     - medium
     - a pitch check of every unit and dummy
     - faults unit_offpitch_mirror, _cascode; tests/test_layout.py
   * - H3
     - the unit study's Pelgrom check passes a doubled mismatch
     - medium
     - simulated σ against the kit's mismatch parameters, within ±15 %
     - tests/unit_study.test with tests/faults/unit_mc_mismatch_double.patch
   * - H4
     - ``make test`` prints 0 failed when a runner cannot start
     - medium
     - a runner that did not start, crashed or ran no test counts as failed
     - tests/counting.test
   * - H5
     - four planted bugs of the sizing picks and figures passed every sizing test
     - medium
     - tests of the picks on known candidates in both orders, σ against the kit's Pelgrom figure and 100 Monte
       Carlo samples, the knee against the swing bench; the sink pick sorts its candidates
     - tests/size_figures.test with tests/faults/size_pick_most.patch, size_nearest_far.patch,
       size_sigma_double.patch and size_knee_sign.patch
   * - H6
     - a ring of the wrong polarity around a hand-drawn cell passes the layout checks and fails DRC and LVS
     - high
     - the wrapper reads the cell's devices from its subcircuit and refuses a polarity that does not suit them
     - tests/primitives.test, a refusal for each wrong pairing and an accepted case for each cell
   * - H7
     - a resistor unit turned in place leaves fewer bodies than units, and orientation passed
     - high
     - a row whose extracted gates or bodies differ in number from its unit footprints fails as undecided
     - tests/test_layout.py with the fixtures fx_ori_res_spun_d2, fx_ori_res_short_d2 and fx_ori_mos_short_d2
   * - H8
     - a tail refusal named the pair's ratio with the tail's units counted in
     - low
     - the message names the pair's own count and reads the rule against the ratio with the tail
     - tests/diffpair.test diffpair-refuses-tail-fill-count, matched whole
   * - H9
     - an operating point at 3.57 V, ss_hot_rlow, lands on 183.5 µA with internal nets below ground
     - high
     - see R23
     - tests/bmref_bench.test bmref-dc-false-schematic and bmref-*-false-*
   * - H10
     - at the cold corners the supply figure was of the size of the solver's error
     - medium
     - the dc, supply, swing and other bmref points solved at reltol 1e-7
     - sizing/bmref_hand.tcl check supply_cold at fs_cold_rhigh against a 61-point sweep, in tests/bmref_hand.test
   * - H11
     - the baseline row was left unmeasured, since its deck held no cell of the configuration
     - low
     - the documents' reference beside bmref in one deck, under one step
     - signoff/bmref.toml bench baseline at 21 corners; tests/baseline_hand.test
   * - I30
     - row 5 sampled at tt alone, and the sinks miss it at −40 °C with high-resistance Rs
     - high
     - none keeps row 3 and the area bound; three attempts recorded
     - locked row 5 at four corners, 400 samples; open, bmref:spec:mismatch
   * - I31
     - a same-polarity pair's LEF and symbol listing give the joined ring pin AB_B twice
     - low
     - one PIN a net with a PORT for each shape, one symbol pin a port
     - tests/primitives.test views-*-joined-pin-once, views-lef-shapes-of-one-net

Notes
-----

R3 needed more than the review's arithmetic. With a halo of one track beside a p-tap the abutted pairs failed
hvi.2a, the 0.7 µm thick-oxide spacing, because the p-tap ring's thick-oxide area ends 0.275 µm inside the boundary.
A halo of two tracks puts it 0.735 µm inside.

H1 to H4 were found by a random mutation draw, a draw of legal patterns and a reading of the tests on the first
landing. Each test named fails on the code as it stood before the repair, and each fault named passed the old
checker. The same review found measurement code without tests: the cascode characterisation's Vout,min search
and dead-output guard, the unit study's parsing and decks, and cascode_hand.sp's choice of devices by number.
tests/cascode_bench.test, tests/unit_study.test and tests/figures.test cover them now. cascode_hand.sp still reaches
its units by the numbers that lib/views.tcl gives them, but it checks each unit's nets against its role and stops
on a mismatch.
