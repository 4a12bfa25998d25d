Design review
=============

The plan was reviewed before any design work, and a second reading of the plan
added one case (R7). A later review of the array floorplan and the simulation
cost added R8 to R11, and a review of the model, its bench and the OTA's noise
repair added R12 to R17. Each row gives the failing case, its severity, the fix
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
       its nominal value).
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
     - The planted fault ``damping_phase`` in ``signoff run`` at all three
       corners, which must fail model_agreement. In the clean-clone run that the
       README names it failed it by -13.27 to -11.46 dB.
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
     - The trim and trim_steps benches in ``signoff run``.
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
