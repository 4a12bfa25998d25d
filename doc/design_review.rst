Design review
=============

The plan was reviewed before any design work, and a second reading of the plan
added one case (R7). A later review of the array floorplan and the simulation
cost added R8 to R11, and a review of the model, its bench and the OTA's noise
repair added R12 to R17. A review of the margin at every operating point
added M1 to M9. Each row gives the failing case, its severity, the fix
and the test or run that covers it. Parts that are not built yet are named as
such and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Each OTA's thermal noise is sampled every phase with a variance of about
       F kT/(beta Cc). With Cc = 1 pF the three OTAs alone give about 235 uVrms
       at the output, against 150 uVrms. A model that integrates .noise only to
       5 kHz shows about 20 uV and passes such a circuit.
     - Cc of 16 pF (eight cap_cmim plates) with a 39 kohm rppd nulling resistor,
       the bias mirror's gates behind 1 Mohm and 4 pF, and 10, 10 and 5 pF on
       the OTAs' outputs (doc/notes/ota-sampled-noise.md). The model folds each
       OTA's noise over its closed-loop bandwidth in both phases.
     - The model bench's noise_uvrms at all three corners, and
       ``tests/test_model.py``, where a single-pole OTA of known beta, gm and Cc
       gives F kT/(beta Cc) within 10%.
   * - R2
     - serious
     - Whole-unit rounding of every capacitor mixes ratios of different
       integrators in the DC gain. A 137 fF unit puts the gain at 100 Hz 0.55 dB
       low, a 145 fF unit moves the notch to 3.22 kHz.
     - One 132 fF unit (9.33 um square) and the searched counts. The model, the
       response bench's reference and the trim search read the counts from
       design/caparray.spice.
     - ``tests/test_zdomain.py`` reads the counts from the netlist and checks the
       gain at 100 Hz, the notch and the three attenuations. The response bench
       at tt (passband_tt).
   * - R3
     - serious
     - On a 1 ms supply ramp the reference settles before the supply reaches
       90%, so a time measured from that point is negative, or the measure finds
       no crossing.
     - time_us is the later of the two moments minus the supply's moment, so it
       is zero or positive. It is computed from vectors, not from a measure that
       can fail.
     - The startup bench at all three corners on both ramps, and the planted
       fault ``startup_open``, which must fail both startup rows.
   * - R4
     - serious
     - The summing nodes have no DC path, so the stability bench's operating
       point rests on gmin and leakage, and the loop gain is taken around a
       saturated OTA.
     - Each OTA is closed at DC across its integrating capacitor, its output is
       printed against agnd and held to 50 mV (row ota_operating_point). The
       plan's 1 Tohm closure did not converge in ngspice, because the solver's
       1 pS gmin at the summing node's junctions outweighs it, so the bench
       closes with 1e9 H, which leaves the loop unchanged from 100 Hz up.
     - The stability bench at all three corners, both phases, with
       op_offset_mv and loop_gain_100_db printed for each OTA, and the row
       stability_true_op, which fails when a phase's operating point came from
       ngspice's transient fallback.
   * - R5
     - minor
     - OTA offsets reach the output with gains -2.58, -1.25 and +1.33, so 2 mV
       per OTA gives 6.3 mV of output sigma and the trim covers only 3.8 sigma.
       The trim LSB follows the rounded counts.
     - Input pair 50 um2 and mirror 56 um2 per device (1.49 mV sigma over ten
       samples of the OTA's block testbench). The trim search takes its LSB from
       the counts and the trim's unit in the netlists.
     - The trim bench's offset_untrimmed_mv over ten samples; the OTA's block
       testbench ``benches/ota.sp`` with ten mismatch samples (run outside CI).
   * - R6
     - minor
     - 10 ms of settling made each whole-filter run 20 ms, and CI would not
       finish within 30 minutes.
     - 4 ms of settling and 14 ms runs for the response and distortion, 5 ms
       for the power, and 4 + 1 ms at the first trim code with 2 + 1 ms for
       each further code in the same run.
     - The bench times and core-minutes in the README, from ``.ci/run`` on a
       clean clone.
   * - R7
     - serious
     - The trim bench only applies the codes that its ten samples need, so the
       upper range is rarely used. A trim3 left unconnected inside the trim
       cell passes both offset rows while a part with 16 mV of offset keeps
       12.8 mV after trim.
     - Project rows that measure the output shift of each magnitude bit alone
       and of codes +15 and -15 on transistors.
     - The trim_steps bench at tt (row trim_steps, each shift within 2 mV of
       its nominal value). Since the OTA was drawn it runs under
       ``make longruns``, outside CI, recorded in doc/longruns.md.
   * - R8
     - serious
     - The array cell had two ports a capacitor (24) and ideal wire-load
       capacitors, while the drawn layout joins every plate that shares a net.
       LVS would compare 24 ports against 17 nets and fail on the ideal
       capacitors.
     - The cell's ports are the filter's nets (sum1, t1, v1, out and so on),
       each unit keeps its capacitor in its instance name (xck1_01), and the
       cell holds cap_cmim units only.
     - The array's LVS in ``signoff/caparray.toml`` (230 devices and 17 ports
       match), the planted fault ``unit_on_wrong_net``, which must fail that
       LVS, and ``tests/test_netlist.py``, which reads the counts and checks
       every unit's nets.
   * - R9
     - serious
     - Each Metal5 bottom plate is 10.53 um wide, so the wide-line space of
       0.6 um applies, and the 1.47 um gap between plates at a 12 um pitch
       holds no bottom-plate track.
     - Metal5 carries the plates alone. Each plate drops through one Via4 to a
       Metal4 track under its column, and the Metal4 tracks meet on Metal3
       collectors under the bottom ring row.
     - The array's DRC with the kit's deck in ``signoff/caparray.toml`` (no
       violation).
   * - R10
     - serious
     - The cost table left out the array's DRC, LVS and extraction, and it ran
       the trim codes and the power average on less than 4 ms of settling.
     - Every whole-filter run settles 4 ms from power-up, or continues from a
       settled state in its own transient (the trim codes after the first).
     - The README's per-bench core-minutes from ``.ci/run`` on a clean clone,
       which include the array's DRC, LVS, extraction and layout fault.
   * - R11
     - serious
     - 160 core-minutes cannot be met at the first cut's 64 to 116
       core-seconds per simulated ms.
     - Slow logic edges, which let the whole-filter benches run at reltol 1e-3,
       and merged OTA devices: 24 to 32 core-seconds per simulated ms with
       the extracted array, and 99 core-minutes for the whole CI with the
       model bench and its planted fault, in the clean-clone run that the
       README names.
     - The per-ms cost in the README and the note on the whole-filter
       transient, and the total CPU time of ``.ci/run``.
   * - R12
     - serious
     - The Welch estimate and the analytic total share the model's sources and
       transfers, so their agreement checks the estimator alone. Halving every
       kT/C term and dropping the phase-1 OTA errors still agreed within 0.2%.
       Nothing compared the model's gain from an OTA's input to the output with
       the transistors, and the noise row had 3% of margin at ff_hot.
     - A 10 mV tone in series with each OTA's non-inverting input in the model
       bench's whole-filter run (2, 3 and 4 kHz), compared with the model. The
       first run showed the model 0.7 to 1.1 dB low, from the islands' strays
       and from the whole-filter benches' cshunt on the inner node of every
       cap_cmim. The model now carries each island's stray from its fixture
       (doc/notes/model-summing-node-strays.md).
     - Row error_gain_agreement (within 0.5 dB) at all three corners, and
       ``tests/test_model.py`` (strays from known closed-loop gains, and strays
       that raise the error's gain but leave the signal's).
   * - R13
     - serious
     - The bench checked each fixture's DC feedback error in the hold phase
       alone. An OTA at a rail in its transfer phase, or an operating point from
       the transient fallback, collapses the closed loop and the folded
       variance, so the noise row would pass.
     - Both phases' feedback errors are held to the same window, every
       fixture's output to 50 mV of agnd, and a log with the fallback's text
       fails the bench.
     - ``tests/test_modelbench.py`` (a transfer-phase error of 0.5, outputs
       0.2 V and 60 mV from agnd, and the fallback's text must each fail).
   * - R14
     - minor
     - The damping-phase fault does not just move the gain. Cd3 then returns the
       output to the summing node with the wrong sign half a period late, so
       integrator 3 is undamped and the lowpass's gain at 1 kHz rises far above
       the model's.
     - The patch's first lines say so. The fault stays, because the slip is one
       a designer could make and the model's agreement must catch it.
     - The planted fault ``damping_phase``, which must fail model_agreement.
       Until the OTA was drawn it ran in ``signoff run`` at all three corners,
       and in the clean-clone run of 875042c it failed the row by -13.27 to
       -11.46 dB. It now runs under ``make longruns`` against
       model_agreement_tt, the same figure and bars at tt alone, because CI
       has no room for it. In the clean-clone run of b6ab47c the model bench
       found no operating point under the fault, so the fault was not caught
       (table of the drawn blocks below).
   * - R15
     - minor
     - The model and the transistors read the same counts, so a slip of one
       array unit moves both alike and the model's agreement at 1 kHz cannot see
       it. The measured OTA offsets were not put into the model.
     - No change to the row, because the response bench judges the counts'
       response on transistors (notch and attenuations). The model now takes
       each OTA's offset in both phases and prints the output offset beside the
       transistors' mean output.
     - The response rows at every corner, and the model bench's model_offset_mv
       and transistor_offset_mv (printed, not judged).
   * - R16
     - minor
     - The notes and the pending list claimed the model's rows before the model
       bench had run at every corner, and R1, the README and the crossings still
       described the first OTA.
     - The README, this table and the datasheet are written from the
       clean-clone run that the README names. The crossings were not rerun with
       the repaired OTA, and the README says so.
     - The README and the datasheet.
   * - R17
     - minor
     - Doubling Cc cut the OTAs' share by 15% in variance where kT/(beta Cc)
       predicts 50%, so most of that share is mirror and output-stage noise
       above the loop's crossover. The bias filter's 40 kHz corner is close to
       the 55 to 161 kHz crossover. The MIM grew to about 115 pF (about
       77,000 um2) against the plan's 55 pF.
     - The OTA's comment no longer says that Cc sets the noise. The bias filter
       and the loads were kept, because the noise row is met at every corner.
       A lower corner (about 10 kHz with 4 Mohm) is the next step if the noise
       margin is needed.
     - The model bench's noise_ota_uvrms and each OTA's folded error in both
       phases at all three corners.

Review of the margin at every operating point
---------------------------------------------

A review of the built design measured what kept it from holding margin across
its own operating range. Its findings are M1 to M9 below. B12 to B16 are the
findings R12 to R16 of the Design review of the plan, section "Review of the
steps beyond the specification", renamed here because R12 to R17 above belong
to the earlier review of the model. The crossings are those of the
architecture's section "Margin at every operating point", and doc/crossings.md
gives every figure of their run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - serious
     - At ss MOS, 3.0 V, 85 C with bcs passives (ss_hot_bcs) the noise
       estimate was 151.4 uV with the schematic array, above the 150 uV
       limit, and ff_hot was 1% inside it.
     - A 10 Mohm rhigh bias filter, output loads of 20, 20 and 15 pF, a 40/10 um
       input pair and 24 pF of Cc, with a fast-start bypass across the bias
       filter (doc/notes/ota-noise-margin.md). The larger unit was not needed.
     - Rows noise and margin_noise (at most 127.5 uV) in ``signoff run`` at the
       three corners, and row noise (at most 127.5 uV) of
       crossings/crossings.toml at the five crossings.
   * - M2
     - serious
     - doc/crossings.md had been run on the OTA before its repair for sampled
       noise and on the schematic array, and no run had looked at the
       crossings since.
     - crossings/crossings.toml runs the five crossings with every bench that
       a locked row uses except the trim benches, the model bench included,
       on the extracted array, with vdd_core beside each process. Its bars lie
       15% inside each limit. The trim and trim_steps benches are left out,
       because their rows are specified at 3.3 V and 27 C with mismatch
       samples at typical.
     - ``make crossings`` on the commit that lands, recorded in
       doc/crossings.md.
   * - M3
     - serious
     - Each sum and t track crossed every unit between its strap and its last
       unit, so the summing nodes coupled 3.9 to 7.2 fF to switched bottom
       plates and t1 to t3 coupled 11 to 17.5 fF to the integrators' outputs.
     - Every column of a group holds one top-plate net, and the generator
       refuses a column that mixes two (doc/notes/caparray-summing-node-coupling.md).
     - Project row sum_coupling of signoff/caparray.toml (at most 2 fF, from
       each of bin, b12, bd1, b21, b23, b32 and bd3 onto each summing node),
       and ``tests/test_caparray_layout.py`` (one top net a column, centroids
       within 0.3 pitch of the integrating capacitor's).
   * - M4
     - moderate
     - The ratio row read Ck from the summing node's source alone, so the
       coupling that joins Ck while t sits on the summing node was left out.
       The review estimated the true errors at -0.18 to -0.22%. Read with t
       and sum as one source, the old layout gave -0.024 to +0.052%, because
       the summing node's coupling to the branch's own plate adds to the
       branch as well.
     - The ratio row reads every capacitor with t and sum as one source, as in
       the transfer phase. The coupling of the summing nodes to the branches'
       bottom plates, which charges in both phases, is held by row
       sum_coupling instead.
     - Row array_ratios of signoff/caparray.toml at its three corners, and
       ``tests/test_post.py``.
   * - M5
     - serious
     - All 138 tests passed with the kT/C factor 2 set to 1, the OTA variance
       halved, the phases swapped, phase 1's loop used for both, the top-plate
       stray dropped, the temperature fixed at 300 K, error_transfer's delay
       sign flipped, a mismatch figure of 0.02 or the mismatch divided by the
       area.
     - Tests with known answers for NoiseSources.of, the kT/C total at 300 K
       (77.3 uV, from Parseval over the model's own impulse response),
       error_transfer against the model's simulation, the unit's mismatch
       spread, and the temperature read. Femtofarad comparisons now set an
       absolute tolerance of zero, because pytest's default of 1e-12 let
       every such check pass.
     - ``tests/test_model.py`` and ``tests/test_modelbench.py``. Each slip was
       planted in a scratch copy of the project and pytest was run there. The
       table below gives the result.
   * - M6
     - serious
     - Island strays were bounded only from below. Under the damping-phase
       fault fixture 3 read about 6 pF and the bench went on.
     - The model bench prints how far the worst stray lies outside 0 to 1 pF
       (stray_excess_ff), and the project's row model_strays holds it at 0. The
       fixtures' run with the whole-filter cshunt gets 10 fF more a unit of the
       island. The bench goes on past such a stray, so that the planted
       damping-phase fault still fails model_agreement by its value
       (doc/notes/model-stray-bounds.md).
     - Row model_strays at the three corners, and ``tests/test_model.py`` and
       ``tests/test_modelbench.py`` (1.2 pF, 6 pF and -5 fF fail, 281 fF
       passes).
   * - M7
     - moderate
     - The clocks bench loaded each phase with 20 transmission gates. On the
       filter's own load the lead is 69 to 70 ns and the gap 229 ns.
     - The bench instantiates the ladder cell and the trim as the lowpass
       connects them. At ss_hot_bcs the lead then read 94.5 ns, so the
       generator's lead capacitors went from 0.4 to 0.19 pF
       (doc/notes/clockgen-delay-sizing.md).
     - Rows clock_gap and clock_lead at the three corners, and at the five
       crossings with bars 15% inside their windows.
   * - M8
     - moderate
     - On a fresh clone ``make response`` stopped for want of
       build/caparray.gds, and ``make test`` needed packages that only
       .ci/run installed.
     - ``make response``, ``make model``, ``make test`` and ``make crossings``
       check the tools, install requirements.txt into build/venv and draw the
       array first. .ci/run installs make and python3-venv where they are
       missing and runs ``make test``.
     - ``make response`` with HOME empty on a fresh clone of commit adee4c1
       printed the response figures (gain_1k 0.0258 dB, atten_2k5 31.65 dB,
       the same as the CI run), and the clean-clone ``.ci/run`` that the README
       names.
   * - M9
     - minor
     - The pending list held own_rule_checks, which is not a part to build,
       and design/ota.spice still said that Cc sets the OTA's sampled noise.
     - own_rule_checks is gone from the list and its decision stands in the
       table of repairs below. The OTA's comment now names the output stage's
       noise above the crossover.
     - Reading of signoff/pending and design/ota.spice.
   * - B12
     - serious
     - The kit's standard cells are 0.13 um sg13_lv devices whose edges made
       the whole-filter transients stop, and a divider toggles every clock
       edge.
     - The whole-filter benches run the divider's RTL through d_cosim and
       Verilator, whose output bridge drives the level shifter with 2 ns
       edges. Icarus under d_cosim deadlocked at the start of one run in
       about seventy (doc/notes/divider-cosim.md). Only the clock-path bench runs the
       routed divider on the kit's standard-cell SPICE, with 10 fF on every
       node (doc/notes/clockpath-timestep.md). The divide-by-2 register
       holds while the select is on clk, and the level shifter's output
       edges are 7 to 19 ns at every corner and crossing.
     - Every whole-filter bench at every corner in the clean-clone CI run
       named in the README, with its cost per simulated ms; the clock-path
       bench (rows clock_path_p1 and clock_path_p2) at the three corners under
       ``make longruns`` and at the six crossings under ``make crossings``,
       both outside CI; the levelshift rows. The logic bench does not see
       the divider toggling in the clk mode, because the ports show the same
       waveform (a listed miss, table below).
   * - B13
     - serious
     - CI nears its 160 core-minutes once the second cutoff and the drawn OTA
       add their runs.
     - Each step records its measured cost before it lands. The drawn OTA
       made every whole-filter run 5 times longer with the default solver
       and 45% longer with KLU (doc/notes/extracted-ota-solver.md). The
       second cutoff's response, the trim steps and the clock path on
       standard cells moved to ``make longruns`` with recorded results, and
       the damping fault reruns one corner.
     - The README's per-bench core-minutes from the clean-clone run, and CI's
       total.
   * - B14
     - serious
     - An asynchronous reset in divide-by-2 mode can cut a phase short.
     - rst_n passes two flip-flops like div and returns the select to clk
       through the same switch-over on a falling edge of clk while the divided
       clock is low. The divider stops only after it. One period after the
       synchronised reset a forced clear gives a defined state after
       power-up, in a state that the logic reaches anyway.
     - The logic bench's resets at random moments in both modes (rows
       logic_failures and logic_unknowns), and the clock-path bench's resets
       while clk/2 is high, while it is low and in the clk mode (rows
       clock_path_p1 and clock_path_p2) at every corner and crossing, under
       ``make longruns`` and ``make crossings``.
   * - B15
     - serious
     - The noise margin needs the OTAs' noise power 41 to 44% lower, which no
       single lever gives, and the plan's MIM budget was stale.
     - The levers of M1 together. The OTAs' share fell from 123.8 uV to
       81.4 uV at ss_hot_bcs (fixture deck and model alone). The MIM is now
       about 126,000 um2 (Miller capacitors 48,200, output loads 36,600, the
       array's 361 sites 31,400, bias filters 8,000, the clock generator's
       delay capacitors 2,100).
     - As M1.
   * - B16
     - moderate
     - Every step that changes a circuit changes what the crossings measure.
     - ``make crossings`` reruns the crossings with vdd_core at 1.08 V
       beside ss and 1.32 V beside ff, now six with the level shifter's hard
       case (ss MOS, 3.6 V, -40 C, vdd_core 1.08 V), and with the level
       shifter and clock-path benches.
     - doc/crossings.md names the run of the commit that lands.

Slips planted in the model's code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each slip below was applied to a scratch copy of the project, never to the
product, and ``pytest`` was run on that copy. A tenth slip, the upper bound on
the island strays dropped, was added to the nine of M5.

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - Slip
     - Test that fails
     - Result
   * - kT/C charge of kT instead of 2kT
     - test_ktc_charge_of_each_switched_group, test_ktc_total_at_300_k_by_parseval
     - caught
   * - OTA variance halved
     - test_ota_error_of_each_phase_comes_from_its_own_loop
     - caught
   * - The two phases' OTA errors swapped
     - test_ota_error_of_each_phase_comes_from_its_own_loop
     - caught
   * - Phase 1's closed loop used for both phases
     - test_ota_error_of_each_phase_comes_from_its_own_loop
     - caught
   * - Top-plate stray left out of the kT/C charge
     - test_ktc_charge_of_each_switched_group, test_ktc_total_at_300_k_by_parseval
     - caught
   * - Temperature fixed at 300 K in the bench
     - test_bench_reads_the_temperature_before_simulating, test_bench_error_is_one_plain_line
     - caught
   * - Sign of the half-period delay in error_transfer flipped
     - test_error_transfer_follows_the_simulated_tone
     - caught
   * - CMIM_MISMATCH of 0.02
     - test_unit_mismatch_spread_is_the_kit_figure
     - caught
   * - Mismatch sigma divided by the area, not its square root
     - test_unit_mismatch_spread_is_the_kit_figure
     - caught
   * - Upper bound on the island strays dropped (in stray_excess, which the
       bounded read and the bench's figure share)
     - test_stray_outside_its_bounds_fails, test_stray_excess_outside_the_bounds,
       test_fixture_stray_of_6_pf_fails_the_stray_row and four more
     - caught

Repairs after the first cut
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Failing case
     - Fix
     - Covered by
   * - Whole-filter transients stopped a few ns or a few hundred ns after a
       clock edge (response at ss_cold, power at tt), with a NaN in the
       transistor model after a Newton runaway on a logic node.
     - A clock source whose every edge is a breakpoint, and 10 um logic
       devices in the clock generator and the trim.
     - Every whole-filter bench at every corner that its rows name, in
       ``signoff run``. A run that stops prints no figure and fails.
   * - The stability bench fell back to a transient operating point at tt and
       failed at ss_cold.
     - agnd in Norton form, so that no source current of a few pA enters the
       convergence test.
     - Row stability_true_op at all three corners, and
       ``tests/test_stability_log.py``.
   * - The trim step bench started seven ngspice sessions at once, on cores
       given to other runs.
     - One transient a mismatch sample, with the trim bits as PWL sources.
     - The trim bench in ``signoff run``, and the trim_steps bench under
       ``make longruns``.
   * - The stability fixtures repeated each integrator's switches by hand, so
       a change of the filter need not reach the stability rows.
     - The capacitor array and the switches of the three integrators form one
       cell, design/ladder.spice, which the lowpass and every stability
       fixture instantiate. The fixtures tie the other OTAs' outputs and
       summing nodes to agnd.
     - The stability bench at all three corners (pm_ota1 to pm_ota3 and
       ota_operating_point), which simulates the same ladder cell as the
       whole-filter benches.
   * - LU.b and the wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f,
       TM2.bR).
     - Checked by the kit's DRC deck in the sign-off of every drawn block, so
       the project writes no script of its own for them. This is a decision,
       not a part still to build, so it no longer stands in the pending list.
       The array's layout script places every plate and track on a fixed
       pitch that keeps the wide-line spaces, and draws a substrate tie under
       the vss collector.
     - The array's DRC in ``signoff/caparray.toml`` (no violation).

Wrong dividers tried on the logic bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each variant below was applied to a scratch copy of rtl/clkdiv.sv, and
``sh benches/clkdiv_logic.sh`` was run on it (four seeds of 25,000 periods).
None is committed except the planted fault div_unsynchronised, which
``signoff run`` applies. The miss stays listed: the divider running in the clk
mode draws current but leaves the ports unchanged, so no check at the ports
can see it.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Variant
     - Result
     - Failures
   * - div drives the select directly (the planted fault)
     - caught
     - 14,718, of which 2,803 phases shorter than half a period
   * - switch-over on the rising edge of clk
     - caught
     - 2,117, of which 1,806 pulses of zero width
   * - one synchroniser flop
     - caught
     - 2,595 (switches too early)
   * - three synchroniser flops
     - caught
     - 838 (switches too late)
   * - low-phase gating removed
     - caught
     - 1,572 (a clk/2 high phase cut to half a period)
   * - rst_n clears the select asynchronously
     - caught
     - 2,645, of which 226 short phases
   * - reset's forced clear removed
     - caught
     - 199,968 unknown outputs
   * - divider running in the clk mode
     - missed
     - 0

Drawn OTA and switches
----------------------

The OTA and the transmission gate are drawn from the kit's PCells by
tools/ota_layout.py and tools/tgate_layout.py, and every whole-filter,
stability and model bench simulates them extracted. What was met while
putting them back into the filter, and what covers it:

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Case
     - Fix
     - Covered by
   * - An input-pair finger's drain drawn on the other side of the pair
       leaves a working, unbalanced OTA.
     - None needed in the product; the OTA's LVS refuses it.
     - The planted fault ota_drain_wrong_side (tests/faults), which
       signoff/ota.toml must see fail LVS.
   * - The Miller faults patched the OTA's schematic, which no bench
       simulates once the OTA is extracted, so they could no longer fail.
     - tests/faults/miller_to_vss.patch now draws the Miller units' bottom
       plates on vss in tools/ota_layout.py, and the fault rebuilds the layout.
     - The planted faults miller_to_vss_ota1 to _ota3 in ``signoff run``
       (pm_ota1 to pm_ota3 fell to 34 to 48 deg in a scratch run).
   * - With the extracted OTAs the stability bench found no operating point at
       tt in phase 2.
     - 1 pS from every node to ground and 1000 Newton iterations a step in
       the stability bench, and 1000 in the model bench's fixtures.
     - Rows stability_true_op and pm_ota1 to pm_ota3 at every corner.
   * - The extracted OTA made every whole-filter run 5 times longer with the
       default solver.
     - KLU in every whole-filter deck; runs that no longer fit CI moved to
       ``make longruns``.
     - doc/notes/extracted-ota-solver.md, and the README's cost table from the
       clean-clone CI run.
   * - Offset drift over temperature after a trim at 27 C was never measured.
     - ``make drift``: the production trim at 27 C, then the same code at
       -40, 0, 27, 55 and 85 C on three mismatch samples.
     - doc/drift.md.

Open after this step, each found while drawing or measuring and not mended:

- The inn track runs beside the drain tracks, so inn couples 3.6 fF to
  mirror where inp couples 0.2 fF (doc/notes/ota-layout.md). No row measures
  what this does to the offset beyond the mismatch samples of the trim bench.
- The drawn gate's charge injection and mismatch were not simulated apart
  from the whole filter.
- The three drift samples drew trim codes of 0 and plus or minus 1 only, so
  the drift at codes far from zero is not measured.
- KLU's solution of the whole filter is wrong at -40 C by about 50 pA in
  each bias filter (doc/notes/drift-cold-step.md). The sign-off's
  whole-filter rows at ss_cold take KLU, and none was compared with the
  default solver there, because those runs did not finish within signoff's
  40 minutes.
- The damping fault was not caught in the clean-clone run of b6ab47c: under
  the fault the model bench's fixture deck found no operating point at tt.
  The fixtures now take 1000 Newton iterations a step, and the fault moved
  to ``make longruns``, which has not run since.
