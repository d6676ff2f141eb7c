Design review
=============

Each review read the plan, or the landed files, against the specification and worked concrete
cases through them by calculation; the later ones added runs at cases that CI does not run. The
tables keep each fault that could be shown with such a case, its severity, what was changed, and
the bench row, test, planted fault or recorded run of this project that covers it. Benches named
here are those of ``signoff/correlator.toml``, tests are under ``tests/``, and recorded runs are
in ``doc/failures.md``. What is not built yet is named as such.

Severity is one of three levels:

- high: a row, the sign-off or a landing fails in the case shown;
- medium: a row is at risk, unproven, or covered at too few cases;
- low: margin, record or usability.

.. list-table::
   :header-rows: 1
   :widths: 5 34 12 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bank B does not share in symbol 0, so a two-symbol run (1.0 us) makes one decision,
       not two.
     - high (decision rows)
     - The whole-circuit benches run to chip 12 of symbol 2 (1.14 us). ROW is loaded at
       reset release.
     - ``function`` bench (rows ``decisions_tt`` and ``decisions``); ``test_sequencer.py``
       checks that bank B stays reset in symbol 0.
   * - R2
     - With PH1 rising 0.6 ns after CLK and strobes arriving 0.67 to 1.0 ns after CLK, cell
       i-1 reopens in chip i and the gain falls to about 0.4. A d_cosim bridge without delay
       hides it.
     - high (gain, orthogonal)
     - PH1E rises 1.5 ns after CLK. Every bench's d_cosim model delays the sequencer outputs
       by the strobe budget of its corner (see R12).
     - ``track`` bench (strobes ``seq_delay`` late, own row ``track_settling``); ``function``
       and ``transfer`` through ``spice/sequencer.spice``; the ``flow`` bench's output delays
       (rows ``flow_setup`` and ``flow_hold``).
   * - R3
     - Charge freezes when SE opens, so a long bottom-plate lag shortens the settling window
       to 2.3 ns and leaves 0.6 to 1.3% unsettled, with a memory term from the bank's
       previous symbol.
     - medium
     - PH1 falls 0.15 to 0.3 ns after PH1E. Switches are sized for a time constant under
       0.28 ns with the worst-case capacitor.
     - ``track`` bench at every corner (after a full-scale chip of the opposite sign);
       ``transfer`` reads bank A twice (symbols 0 and 2).
   * - R4
     - At slow_cold a follower VSG of 0.65 V leaves the current source 0.16 V with a
       +200 mV output, below VDSAT + 100 mV.
     - high (headroom, linearity)
     - Wide followers in weak inversion, VSG at most 0.55 V at slow_cold.
     - ``transfer`` bench prints ``headroom_mv`` (own row ``headroom``), with gain and
       linearity at every corner.
   * - R5
     - About 230 clocked flip-flops take the sequencer to 0.8 to 1.1 mW and the total to
       1.5 mW.
     - high (power)
     - Strobes are decoded from the chip counter, and the 128 sign bits are clock-gated in
       groups of eight.
     - ``power`` bench, which adds the routed sequencer's power with the bench's activity.
   * - R6
     - 65 to 100 whole-circuit symbol runs need 41 to 63 minutes on 8 cores, and a
       six-symbol transfer run exceeds one run's 30-minute limit.
     - medium (CI aim)
     - Four amplitudes in ``transfer``, block benches where a block is enough, the ripple
       phase sweep as a make target.
     - CPU time of every bench and of the whole CI run, listed in the README.
   * - R7
     - The comparator fired inside HOLD, and its kickback of a few fC moves the held output
       by up to 20 mV.
     - high (supply)
     - The comparator is clocked at chips 8 to 11, BIT is captured at chip 12, HOLD starts at
       chip 16.
     - ``supply`` bench (worst error over the HOLD window of both banks).
   * - R8
     - A 10 MHz ripple is five periods a symbol, so every symbol sees one alignment, and a
       symmetric schematic reads about zero whatever the design.
     - medium (supply)
     - The ripple edge is placed on bank A's share edge. An eight-phase sweep is a make
       target whose results are recorded.
     - ``supply`` bench on the extracted bank; ``make supply_sweep`` (C4, C17).
   * - R9
     - RST_N released 0.1 ns before CLK can free the counter one edge before the LFSR, and
       the local code runs one chip off.
     - medium
     - Reset is asserted asynchronously and released through two flip-flops that free every
       register on the same edge.
     - ``test_sequencer.py`` (reset asserted mid-symbol); ``logic`` bench (row
       ``logic_bench``), which releases reset at four CLK phases and mid-symbol.
   * - R10
     - A follower pair of 80 um^2 leaves the 1% orthogonal limit only 3.1 sigma away.
     - medium
     - Follower W x L of at least 160 um^2 and current sources of at least 100 um^2.
     - ``orthogonal`` bench, 8 fixed seeds; the follower's offset is most of the residual
       (R20).
   * - R11
     - Comparator inputs of 4 um^2 give about 3.5 mV of offset sigma.
     - medium
     - Input devices of at least 10 um^2.
     - ``comparator`` bench, 30 fixed seeds.
   * - S1
     - HOLD fell on the clock edge that turns SEL off and RST on. An ADC that samples on
       HOLD's falling edge can take a value already being pulled to VCM, while benches that
       read inside the window still pass.
     - high (held output at HOLD's fall)
     - HOLD is high for chips 16 to 61, so the output stays valid for a full chip after HOLD
       falls.
     - ``test_sequencer.py`` checks the HOLD window. (The ``transfer`` bench took every
       output at HOLD's falling edge until its runs were made cheaper; it now reads eight
       chips into HOLD.)

The first cut was then read as a whole (leaf netlists, levels, benches, sequencer and the
function waveform at tt), and the plan for the drawn bank was read once more. These findings
and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 5 34 12 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - T sat on the MIM's top plate and B on Metal5. In hold B floats on the bus, so the
       substrate and every line below the capacitor couple into the held charge, in amounts
       that the layout sets.
     - medium (supply, orthogonal, linearity)
     - B is the top plate and T the Metal5 plate, so T (at VCM in hold) shields B. No line
       that toggles while the bank holds runs under a capacitor.
     - LVS of the drawn bank in ``signoff/bank.toml`` (terminal order); ``track`` at tt read
       the same 5.4e-6% before and after the swap, because the schematic's MIM model has
       no plate parasitic. ``transfer`` was not rerun on the swap alone; on the extracted bank
       it reads a gain of 0.878 at tt against 0.913 on the first cut's schematic.
   * - C2
     - The noise estimate read 358 uV at fast_hot, and extraction lowers G, which raises
       every input-referred term.
     - high (noise)
     - The follower carries 300 fF of its own at each output, which narrows its noise band.
       Its output pole moves to about 0.4 GHz, still settled within a few ns of share.
     - ``noise`` bench at every corner on the extracted bank: 242, 219 and 271 uV at tt,
       slow_cold and fast_hot; ``signoff/crossed.toml`` holds 320 uV as its own row. The
       function run at slow_cold (schematic) settled within 0.3% 10 ns after share.
   * - C3
     - One function run took 30 CPU-minutes and the first CI 88 to 102 of its 120 minutes,
       before the extracted bank, the model, the flow and the faults add to it.
     - high (landing)
     - Solver settings, breakpoints and reads cut per bench, each compared on every held
       figure; no row, seed, corner or block reduced.
     - CPU of every bench and the whole ``.ci/run`` in the README (C20).
   * - C4
     - The supply row reads about 0.1 uV on the symmetric schematic, and one run sees one
       ripple phase only.
     - medium (supply)
     - The row counts on the extracted bank. ``make supply_sweep`` runs eight ripple phases
       at tt and names the worst.
     - ``supply`` bench on the extracted bank (0.078 to 0.111 mV in the CI run of 3d21206);
       ``make supply_sweep`` at every corner (C17).
   * - C5
     - The sequencer's power comes from its synthesised netlist without clock tree or wires.
     - low (power margin)
     - The power bench takes the routed netlist with its parasitics.
     - ``power`` bench, which simulates the routed netlist from ``make flow`` in Icarus and
       takes its power from OpenSTA with the flow's SPEF: 0.959 mW for the sequencer at tt
       against 0.628 mW from the synthesised netlist, most of it the clock tree.
   * - C6
     - A held sample droops while B sits near 0 V, more at ff, 1.14 V, 85 C, and the loss
       grows with the hold time, so with the cell's position in the bank.
     - medium (crossed corner)
     - Measured at the crossed corner; the cell is mended if the position-dependent loss
       passes 0.1% of full scale.
     - ``droop`` bench, an own row at every corner and at ff, 1.14 V, 85 C: 0.689% at
       fast_hot before the fix, 0.044% after. The fix is two 20 fF capacitors from T to VSS
       in every cell (``doc/crossed_corners.md``).
   * - C7
     - No sequencer output was timed, and an XN line estimated at 1.25 ns would still move
       when PH1E opens the window at fast_hot (1.32 ns).
     - medium (sampled charge)
     - The flow constrains the outputs by corner (R12) and must close.
     - ``flow`` bench (rows ``flow_setup``, ``flow_hold``, ``flow_routing``): the routed
       sequencer meets 1.5 ns at the slow corner and 1.1 ns at the fast corner with at least
       0.1 ns to spare (C18); ``track`` at every corner.
   * - R12
     - At the flow's slow corner a strobe needs about 1.4 ns with the 5% derate, against a
       1.1 ns budget.
     - high (flow_setup)
     - The strobe budget follows the corner: 1.5 ns at slow, 1.1 ns at fast and typical.
       ``benches/strobe_delay.spice`` sets ``seq_delay`` from the supply, and a crossed
       corner sets its own.
     - ``track`` (0.028%) and ``function`` (2 of 2) at slow_cold with 1.5 ns strobes; the
       ``strobe`` row at every corner; the ``flow`` bench at both corners, each timed alone
       with its own budget after routing.
   * - R13
     - Dummy cells with every switch off leave floating plates, and the operating point
       stalls at slow_cold.
     - high (noise)
     - Every dummy node has a DC path to VCM, in the schematic and the layout.
     - ``noise`` at slow_cold on the extracted bank (the operating point holds, 219 uV);
       the share-ratio row of ``signoff/bank.toml`` at every corner.
   * - R14
     - The simulation budget left out the faults, the bank's configuration and the build.
     - high (landing)
     - The targets hold for the wall time of the whole ``.ci/run``.
     - CI wall time and the sum of CPU in the README (C20).
   * - R15
     - A fault that reverses the sampling order moves the gain by only 0.3 to 1%, which
       bottom-plate sampling absorbs, so the model row may still pass with it planted.
     - high (faults)
     - The model's circuit fault swaps eight crossbar words, more than twice the 2% band.
     - ``[[fault]]`` ``model_sign_swap`` in ``signoff/correlator.toml``, which must fail
       ``model_gain`` at every corner, with its expected shift written beside it.
   * - R16
     - In a clean clone the routed sequencer does not exist when the power bench starts.
     - high (power)
     - The flow runs in the build (``make all`` makes ``flow``), before ``signoff run``, and
       the power and flow benches refuse a netlist or report older than the RTL.
     - ``power`` and ``flow`` benches in the clean-clone CI run (README).
   * - S2
     - The plan gives BANK the strobes' budget (1.5 ns after CLK at the slow corner), but the
       phase generator gates its clock window with BANK three stages before PH1E. In the
       whole circuit at slow_cold, bank A's S and SE of cell 0 rose 0.55 to 1.05 V at chip 0
       of the next symbol and the cell took part of the new chip, which moved bank A's
       outputs by 2 to 3 mV from one solver setting to the next.
     - high (gain, linearity)
     - The sequencer switches BANK on the falling edge of chip 63, half a chip before
       chip 0's window.
     - ``bank_switch`` bench (row ``bank_switch``, BANK 1 ns beyond its budget) at every
       corner; ``test_sequencer.py`` checks BANK's edge under d_cosim.

The landed design with the drawn bank was read once more, with runs at cases that CI does not
run. These findings and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 5 34 12 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C8
     - The whole-circuit decks set chgtol=1e-12, so the StrongARM's regeneration was
       integrated in steps too long to follow it. The function bench at ss, 1.32 V, -40 C
       held +44.70 and -44.82 mV and decided both symbols wrongly. Every earlier solver
       comparison had compared two runs with chgtol=1e-12.
     - high (decisions)
     - A ``decision`` bench at reltol 1e-4 and the default chgtol. The function bench runs at
       the loosest settings whose decisions and regeneration agreed with that reference at
       seven corners (reltol 1e-3, default chgtol). The benches that read held outputs keep
       their settings after one comparison with a reference function run at tt.
     - ``decision`` row in ``signoff/correlator.toml`` and ``signoff/crossed.toml`` (no wrong
       decision at seven corners in the clean-clone CI run of 2026-12-21, 10:31);
       ``function`` at every corner; ``make crossed_function`` (2 of 2 at ss, 1.32 V, -40 C
       and at ff, 1.14 V, 85 C, ``doc/crossed_corners.md``); the convergence study and the
       reference run in ``doc/failures.md``; the planted ``comparator_inputs_swapped`` fault,
       caught in that CI run.
   * - C9
     - The supply bench's ``as_printed`` still gave the symmetric schematic as its reason, and
       the ``track_settling`` row's text still said 1.1 ns strobes.
     - low (record)
     - The exception gives the extracted bank's 0.08 to 0.12 mV as its reason, and the row
       names the corner's strobe delay.
     - ``signoff/correlator.toml`` as committed.
   * - C10
     - The README had grown into a lab notebook, and its function plot showed the first cut.
     - low (usability)
     - The README is a datasheet's front page (what the IP is, block diagram, results with
       their runs, the two commands); the history is in ``doc/failures.md``.
     - README as committed; ``doc/function_tt.png`` from the CI run's function bench.

The landed design with every row of the specification met was read again, with the plan for
the stretch rows, the sequencer's power and the tracking correlators, and with a clean-clone CI
run on a slower host of the same machine kind. These findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 34 12 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C11
     - The model had no orthogonal residual and no comparator offset, so users on other rows
       cancelled exactly and the 48 dB dynamic range was measured without mismatch.
     - high (model's scope)
     - The model draws a gain error e_i and an offset o_i for every cell from a 50-seed
       Monte Carlo of one cell with its slice, the follower pair's and the comparator's
       offsets from a 30-seed run, and the static offset from a zero-input pass, all inside
       the model bench at its corner. The dynamic range is the median of eight dies.
     - ``model`` bench at every corner (``residual_pct``, ``dynamic_range_db``,
       ``dynamic_range_worst_db``); tests of the leak and code-dependent offset with both data
       signs in ``test_model_sv.py``; ``make dynamic_range`` and ``make ber`` (datasheet).
   * - C12
     - The flow bench read only the slack and corner lines, so unconstrained endpoints and
       slew, capacitance or fanout violators passed.
     - high (flow rows)
     - ``flow/sta.tcl`` writes the check_setup and check_types sections, and the reader fails
       on any finding in them and on a missing section.
     - ``flow`` bench; ``test_flow_report.py`` with a report case for each finding.
   * - C13
     - The bit-error test expected about 1e-19 with an absolute tolerance, so a wrong formula
       passed.
     - medium (dynamic range)
     - A case with signal 2 sigma and offset 0.5 sigma against (Q(2.5) + Q(1.5))/2 to a
       relative 1e-6, and the same with the data signs swapped.
     - ``test_model_sweep.py``.
   * - C14
     - The records lagged the design: old figures given as current, the review table naming
       documents as covering runs, CI-time history in the README.
     - low (record)
     - Every current figure names its run, history is marked with its run, and each finding
       here names a bench row, test, fault or recorded run.
     - README, datasheet and ``doc/failures.md`` as committed.
   * - C15
     - A BANK that arrives early at the phase generator could end chip 63's sample early, and
       no bench tried it.
     - low (record)
     - Benched with BANK at its nominal time, on the falling edge of chip 63 and 0.1 ns after
       it; the result stands beside the constraint in ``flow/constraint.sdc``.
     - ``bank_early`` bench (own row ``early_bank``) at every corner and the four crossed
       corners.
   * - C16
     - OUTP, OUTN, CMP_Q and the 331 sequencer outputs carried no estimated wire load.
     - medium (realism of the benches)
     - 25 fF on OUTP and OUTN, 40 fF on CMP_Q and 150 fF on every sequencer output, written
       beside each in ``spice/correlator.spice`` and in the block decks that have those lines.
     - every bench; the decision bench's regeneration went from 1.38 to 1.61 ns at tt with the
       CMP_Q load.
   * - C17
     - The eight-phase ripple sweep ran only at tt, on an older commit.
     - medium (supply)
     - ``make supply_sweep`` at every corner, recorded with its commit and worst phase.
     - ``make supply_sweep`` at tt, slow_cold and fast_hot on the circuit of commit ac920cc
       (datasheet): worst 0.0968, 0.0799 and 0.1156 mV.
   * - C18
     - Setup slack of 0.024 ns at the flow's slow corner, r of 0.880 at fast_hot against the
       bank's own 0.88, and a strobe margin of 0.022 ns at ss, 1.32 V, -40 C.
     - low (margin)
     - The flow moves the high ring's clock gate to the clock port and repairs to 0.2 ns of
       setup and 0.15 ns of hold margin. r and the strobe margin wait for the redesign of the
       bank.
     - ``flow`` bench (rows ``flow_setup`` and ``flow_hold``); r and the strobe margin not
       improved yet.
   * - C19
     - The routed sequencer takes 0.95 of the 1.28 mW, against the plan's 0.4 mW.
     - medium (power margin)
     - Sequencer within 0.4 mW with tracking off.
     - not built yet.
   * - C20
     - A clean-clone CI run took 119 minutes on a host of this machine kind whose ngspice is
       2.3 to 2.5 times slower per iteration, 45 seconds inside the limit.
     - high (landing)
     - The model bench's comparison run takes the sequencer's outputs from its Icarus trace,
       reads at chip 6 and runs beside the bench's other runs. The comparator bench trips 50
       times a seed, the supply and power benches run at reltol 5e-3 and xtrtol 7 after
       reltol 1e-4 comparisons, the sequencer's flow runs beside the first sign-off runs, and
       signoff gets nine slots so that the model fault runs its three corners at once. Each CI
       run prints its host factor, read from the decision bench's CPU at tt, with the wall time
       scaled to the slow host.
     - the README's CI figures from the clean-clone run of 3d21206 (50.6 minutes, 93.7 scaled
       to the slow host by its own print, 97 to 105 once the decision bench's shared cores are
       allowed for, so not yet a sure pass, and open in ``signoff/pending``);
       ``signshare/ci_time.py`` and ``test_ci_time.py``.
   * - C31
     - No document set the input timing against CLK: chips centred on rising edges are sampled
       in their transition, mostly as the next chip.
     - low (usability)
     - Datasheet (Operation, Ports) and README state it.
     - the documents as committed.
   * - R17
     - With TRACK high the data path, the tracking followers and drivers pass 1.5 mW before
       any tracking logic.
     - high (power with tracking)
     - Power measured with TRACK high, one E and one L bank, followers at 10 to 20 uA.
     - not built yet.
   * - R18
     - The tracking path would run as a whole only at tt.
     - high (whole circuit in the new mode)
     - A tracking bench of the whole tracking path at every corner.
     - not built yet.
   * - R19
     - The 55 dB budget left out the static offset (about -90 uV at the output).
     - medium (stretch row)
     - The static offset is its own model term, and the row reads the median of eight dies
       with the worst printed.
     - ``model`` bench (``dynamic_range_db``, ``dynamic_range_worst_db``); the offset's source
       not found yet.
   * - R20
     - The orthogonal bench reads two to three times what the budget's leak and code-dependent
       offset predict, from an unknown source.
     - medium (stretch row)
     - Sigmas from the 50-seed cell Monte Carlo, and the source found before any sizing.
     - ``doc/failures.md``, "Noise floor and orthogonal residual": no gradient along the bank,
       the cells' terms about 0.01% each, the follower pair's offset most of the residual.
   * - R21
     - Scaling the follower's hold term as 1/sqrt(C) was unchecked.
     - medium (noise lever)
     - The noise bench rerun at fast_hot with 2 and 6 pF more at each output.
     - ``doc/failures.md``, "Noise floor and orthogonal residual": the hold term follows
       1/sqrt(C) within 3%.
   * - R22
     - The tracking banks' reset at chip 63 leaves 5.2 ns at fast_hot, band-limited chips
       would slow the data cells, and parked tracking banks need DC paths.
     - low
     - Reset at chip 62, sharp chips on the data path, parked plates on DC paths.
     - not built yet.

Departures from the plan
------------------------

The switch-driver slice forms SE and S with NOR gates from active-low strobes and active-low
phase lines, and buffers the crossbar with one inverter from active-low crossbar words. The
function at the cell's gates is the one of the plan (SE = strobe AND PH1E, S = strobe AND PH1),
with 12 devices a slice instead of 20, because the slices set the whole circuit's CPU time.

HOLD is high for chips 16 to 61 instead of 16 to 62 (case S1).

The chip counter is two one-hot rings of eight rather than a binary counter, so each strobe is
one gate behind two flip-flops and reaches the drivers within the 1.1 ns budget.

BANK switches on the falling edge of chip 63, not with the strobes on the rising edge of
chip 0 (case S2).
