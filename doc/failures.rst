Design failures
===============

Each entry is a failure met while building the converter, with its cause and the fix that was kept.

Bias
----

- **Long pfet fatal at ss.** A pfet_01v8 of 0.42/20 um in the start-up pull-up stopped ngspice at the ss
  corner (BSIM "Pclm not positive"). Fix: three 0.42/8 devices in series.
- **Dead bias faked by uic.** A ``tran uic`` after a ``.nodeset`` operating point started from the nodeset
  voltages and not from 0 V, so the start-up bench showed a dead bias that was not there. Fix: no uic; the
  supply ramp's 0 V at 0 s sets the start.
- **Start-up released too early at ss_cold.** A pull-up gated by the NMOS cascode bias turned off before the
  loop conducted, so the bias started slowly or not at all. Fix: an always-on weak pull-up on the start-up node.
- **Start-up blind behind the cascode.** With M1 behind its cascode, its gate node floated high while the
  cascode was off, and a start-up that sensed only that node stayed off. Fix: a second series device gated by
  the cascode bias.
- **Slow state at ss_cold.** Start-up current injected from the PMOS gate into the NMOS gate left a slow
  state of 5.7 to 12.6 us. Fix: the start-up pulls the PMOS gate and the PMOS cascode bias low instead.
- **Line sensitivity 4.8 to 6.6 %/V.** Only 0.10 to 0.13 V was left across the PMOS mirror. Fix: a longer
  cascode-bias diode (1/2.5), which leaves 0.17 to 0.26 V.
- **Ringing settle time.** Trapezoidal integration rang by about 2% between points on the load current, so
  settle_us read 40 us at tt under signoff's settings. Fix: ``method=gear`` in the start-up bench.

Transconductor and array
------------------------

- **Plain pfet folding sources starved.** At 5 uA a 4/2 pfet_01v8 unit needed 1.34 V of gate drive at tt, so
  the folding bias fell to 0.27 V. Fix: pfet_01v8_lvt units of 40/2.
- **Tail out of saturation.** A 4/8 tail unit had 0.25 V of vdsat against 0.15 V of room at ss_cold. Fix:
  80/4 units in weak inversion (vdsat near 0.08 V).
- **Cascode bias too low.** With 20/2 cascodes the cascode-bias pin fell to 0.19 V at ss_cold. Fix: 160/0.5
  cascodes, which hold it at 0.30 V.
- **No model bin.** A 15/80 diode gave "could not find a valid modelname" (no bin at L = 80 um). Fix: the
  array unit of 1.5/8 with mult = 40.

Comparator
----------

- **Decision followed the previous one.** With the StrongARM outputs on the top NMOS of the NAND latch, a
  1 mV input decided as the cycle before, because the NAND's load depended on q. Fix: the outputs drive the
  bottom NMOS of each NAND.
- **Offset of 4.4 mV sigma.** The 1/0.15 latch NMOS carries about 20 mV of threshold mismatch in the kit,
  which reached the input. Fix: a 2/0.5 latch pair and a weak tail, so the input pair integrates longer.
- **Wrong decisions from the simulator.** With the default reltol and trtol, 1 mV decisions came out wrong
  and trip tests showed a false 0.6 to 0.8 mV offset with 1.3 mV of hysteresis. Fix: trtol = 1 wherever a
  bench judges a small decision (checked against a 20 ps step, within 0.05 mV).
- **First decision wrong.** The SR latch leaves the operating point metastable. Fix: the comparator bench
  starts its sequence with a 500 mV decision.

Converter bench
---------------

- **Trim search ran the wrong way.** The first converter run ended its trim search at codes 20 and 20 with
  14 mV left, and the boundary errors followed a 5 deg sine, the mark of an I and Q offset. The comparators
  decided 1.5 mV the wrong way under the default trtol of 7. Fix: the static runs use trtol = 1; the search
  then ends at 16 and 15 with 0.7 mV left, and the worst boundary error falls from 5.0 to 0.43 deg.

- **Inputs jumped at 0 s.** ngspice takes a source's DC value for the operating point, not its waveform's
  value at 0 s, so a static input set only through the SIN offset stepped from 0 V at the start of every run.
  Fix: the bench sets the DC value and the waveform together, for the inputs and for the supply ripple.
- **Slow operating points.** Every static run fell back to gmin stepping (about 2,300 iterations, 10 s) once
  the trim codes differed from those of the nodesets. Fix: after the trim search the circuit is loaded again
  with the operating point of the final codes as nodesets, and the bench checks that the reload keeps the
  mismatch draw.
- **KLU and nodesets.** KLU refused a nodeset on nodes that only voltage sources touch ("KLU mode cannot
  create a new element"), and the operating point then failed. Fix: no nodesets on the bench's source nodes.
- **Device bypass changed the result.** ``.option bypass=1`` saved about 30% of the run time but moved the
  supply power by 10%, so it is not used.
- **Start-up file not read.** The ngspice shared library reads .spiceinit only from the working folder, so
  the converter sessions missed signoff's settings (one thread, ``ngbehavior=hsa``). Fix: the session runs
  the lines of ``$SPICE_USERINIT_DIR/.spiceinit`` itself.
- **Flip-flop loads.** Eight kit flip-flops as the word's load added 208 transistors, a third of the
  simulated devices. Fix: one kit inverter input a bit, which is about the flip-flop's D pin.
- **Trip points from metastable latches.** Every static run of the trim search and the trip-point bisection
  made one decision, straight from an operating point that leaves each NAND latch metastable. Every nominal
  trip point then read between -0.46 and -0.87 mV at tt, a bias that the comparators do not have in
  operation. Fix: those runs make two decisions a period apart and read the second. The nominal trip points
  fell to within 0.1 mV of zero (``signoff sim signoff/tanphi.toml conv --corner tt --schematic``), and the
  session's CPU time rose from 155 to 217 s.
- **Model agreement that could not fail.** The conv session fed its model with its own operating points, trip
  points and trim codes, and took the transistor boundaries with the same trip points, so ``agree_deg`` only
  measured the 1 MHz response (0.002 to 0.021 deg nominal, 0.172 deg at worst over the mismatch sessions in
  the CI run of commit 35dfddd). Fix: the session builds the model apart from its trim, with the DAC table,
  own offsets and codes from twelve operating points, as the model bench does. In the CI run of commit
  71259c0 the model then took the other code of a near tie in one mismatch session, and agreement there read
  0.578 deg.

Layout
------

Figures below are from ``signoff sim signoff/tanphi_array.toml rotation --corner tt`` on the extracted array
unless marked schematic. The schematic alone gives 0.124 deg, the error of the integer weights, and the final
drawing 0.132 deg.

- **Load width not drawable.** The loads were 2 um wide, which the kit's generators do not draw, and Magic
  extracts a 1.41 um strip as ``res_high_po_1p41``, a model of its own, so LVS failed on every load. Fix: the
  schematic uses ``res_high_po_1p41`` at L = 346.64 um (80.11 kOhm at tt, 27 C), drawn as two 172.77 um strips
  in series (80.14 kOhm with both pairs of ends). LVS merges the pair and finds 0.3% less length.
- **Node tracks coupled to their neighbours.** In the first drawing the two tracks of a row channel lay side
  by side, each lower track ran next to the drains of the row below, and the collectors were bare. A
  projection's p and n nodes shared 39 fF, other projections' nodes up to 8.6 fF, and node wiring ranged from
  96.8 to 103.5 fF. The angle error was 0.277 deg. Fix: VSS shields on metal2 between and below the tracks
  and on metal3 between the collectors. Nodes now carry 133.0 to 134.2 fF, at most 1.1 fF of it to another
  node, and the error fell to 0.179 deg.
- **I and Q gate lines coupled.** With the tracks in the order gIp gIn gQp gQn over each column and the buses
  in the same order, 94 fF of net differential coupling ran from I to Q, which reads as an I/Q gain error
  (0.179 deg). Fix: VSS on metal3 over every strap and between the I pair and the Q pair, and a VSS bus
  between the I and Q buses. The net coupling is now 7 fF and the error 0.130 deg.
- **Contact spacing at tap crossings.** Where a tap strap crossed a tap rail, the two contact arrays were cut
  independently and came closer than licon.2 and mcon.2 allow (98 and 120 KLayout errors). Fix: a strap's
  contacts stop 0.5 um short of its ends.

Corners
-------

- **Comparators judged at one level.** The comparator bench ran one comparator at 1.1 V, while the core puts
  the P0 and P4 nodes (13 units a side) and the P2 and P6 nodes (18 units) between 0.95 and 1.31 V over the
  corners, following VDD and a drop that grows with temperature (485 to 674 mV for 13 units). Fix: a first
  run of the core at rest gives every node's common mode, and the eight comparators are run at those levels.
- **A conditional netlist broke the kit.** Any ``.if`` block in a deck, even ``.if (1)``, left ngspice unable
  to evaluate the kit's resistor and capacitor parameters ("Undefined parameter [rrdl]"), so the core could
  not be dropped from the comparator deck by a parameter and a reset. Fix: two ngspice runs, the core's
  operating point and then the comparators, driven by ``tanphi.comp``.
- **The core in the comparator transient.** With the core left in the circuit the comparator run took 142 s
  of CPU at tt against 50 s without it, because every device of the core is evaluated at every time point.
  Fix: the core takes part in the level run alone.
- **Metastable latches in static runs.** A static run starts from the operating point, where every NAND
  latch sits at q = qb = 0.84 V (tt), a state that no decision in operation sees. In the ripple session at tt
  (``signoff sim signoff/tanphi.toml ripple --corner tt``, schematic) a falling supply edge on the clock edge
  moved comparator 0's flip by 0.398 deg in such a run, and by less than the 0.05 deg resolution when the
  decision followed an earlier one on the same input; the earlier decision alone moved the flip by 0.22 deg.
  A trial run with the decision read at the end of a 125 ns run and no earlier decision gave 0.20 to 0.23 deg
  for a supply edge anywhere in those 125 ns, because the edge tips the latch. Fix: the swept ripple runs make
  a decision one period before the one they read. The short-run cases are kept, and they read high at tt.
- **Worst pick decided by rounding noise.** Shifts on one bisection grid differed in the last bits, so the
  worst of equal shifts was picked by floating-point noise. Fix: shifts are rounded to 0.0001 deg before the
  pick.
- **Slow decisions counted as lost holds.** In the first ``make crossed`` run the comparators at P2 and P6
  counted 8 hold errors at ss, 1.62 V, 85 C, where their node sits at 0.717 V and a 1 mV decision takes
  6.0 ns. The bench's hold window opened 5 ns after the clock edge, inside those decisions. Fix: a decision
  that changes q is held from 0.5 ns after its own edge; it still must not move until the next rising edge.
- **Comparator common mode at 1.62 V and 85 C.** The node drop follows the beta multiplier's current and so
  the thermal voltage. At 85 C the 18-unit nodes drop 0.90 to 0.93 V, and at 1.62 V they sit at 0.70 to
  0.72 V against the 0.9 V of the headroom table, so the headroom row misses at ss_hot and ff_low_hot by
  183 and 196 mV. The sign-off corners never join the low supply with the hot end. The trim DAC's NMOS sinks
  later took about 2 uA off each gate line and brought the miss to 80 and 90 mV. Fix: the 0.9 V was a stand-in
  for the pair running above its threshold, set at -20 C, and the nfet threshold falls with temperature. The
  headroom bench now measures the pair's own margins in a comparator that integrates at the lowest node common
  mode, and the pair keeps 43 mV of overdrive at ss_hot (the crossed-corner notes have the figures and the
  rule). The circuit is unchanged.
- **Comparator margins from a balanced operating point.** A first try read the pair's margins from ``.op`` of a
  comparator with its clock held high and both inputs at one level. That point is the latch's balanced state
  with the drains near 0.11 V, where the pair is in triode (vds 135 mV under vdsat at ss_hot), not
  integration. Fix: a 4 ns transient of the comparator from its own clock edge, read halfway through
  integration.
- **Transient without the static input.** The headroom bench's 90 deg phase became a transient so that the
  probe comparator can integrate. ngspice takes the SIN offset of a source in a transient and its DC value
  only for the operating point, so the input fell from 400 mV to zero after the first point and the
  transconductor margins of that phase read 307 mV in place of 168 mV. Fix: the phase sets the SIN offsets as
  well, and both phases print the same transconductor margins again.
- **No half-drain point at a low common mode.** With the probe read where its drains fall to VDD/2, a copy
  with P2 and P6 pulled 114 mV lower never got there within the 3 ns transient, and the run gave no value.
  Fix: a 4 ns transient, and the margins are read at 3.9 ns where the drains have not fallen by then, so a
  slow pair prints a margin and not a missing measure.


Trim path
---------

Failures met while building the temperature-flat trim unit, its reference and the in-circuit ``dac`` bench.
Figures are from the schematic.

- **Step hidden by a fixed resistance.** The first ``dac`` deck divided the DAC current by a fixed 33 kOhm, so
  the PTAT step of the beta-multiplier unit (1.66 to 2.28 mV from -20 to 85 C) never showed. Fix: the bench
  runs the whole core and divides each projection step by the input-to-projection gain of the same circuit.
- **OTA offset from its own load.** A 2/16 lvt load left the OTA's diode node 0.2 to 0.3 V away from its
  output, which gave 1.4 to 2 mV of systematic offset against 54 mV of V_T ln 8 (1 to 1.7 % of step, varying
  with the corner). Fix: load devices with the W/L and current density of the mirror unit, so both OTA
  drains sit at one voltage (offset under 0.2 mV at every corner).
- **Mirror gate below the OTA's range.** A pfet_01v8 mirror in strong inversion put its gate at 0.29 V at ss,
  1.62 V, -20 C, below what an NMOS-input OTA can drive. Fix: lvt mirror units of two 2/16 in series, still in
  strong inversion (gate near 0.67 V there).
- **Resistor widths that do not track.** With R0 and R1 at W = 0.35 the step moved +2.5 % at ss_cold and
  -2.5 % at ff_hot, because the kit's corner moves narrow and W = 1 resistors differently. Fix: every
  reference resistor at W = 1, like R_s (the product then holds within 0.2 % over the corners).
- **False state of the reference.** At -20 C one mismatch sample settled with 0.59 V on both OTA inputs and no
  PNP current: with the PNPs off the two R1 legs are plain resistors, the OTA sees only mismatch, and the
  half-released start-up balanced it. Fix: R1A 2 % longer than R1B, so the OTA always drives the current up
  until the PNPs conduct. A cold-start operating point at 6 temperatures, 6 samples and 3 corners found no
  other state.
- **Start-up overshoot.** An unlimited kick pulled the mirror gate 0.35 V past its operating point, and the OTA
  needed 5 us to slew it back (6 to 7 us in all). A 1 uA kick took as long to get going, and load devices as
  long as the mirror's put a pole near 110 kHz at the OTA's diode node. Fix: a kick limited to 8 uA and
  1/16 load devices; the reference settles in 3.5 to 4.2 us.
- **Step spread from the bias.** The transconductor's 2/gm follows its tail current (0.23 % of step for 1 % of
  current), and the bias legs of 4/2 lvt units gave 2.4 % of current sigma, so the step spread was 0.9 %
  sigma. Fix: bias mirror units of 16/8 (PMOS) and 16/4 (NMOS), 1.3 % of current sigma.
- **Operating points at far temperatures.** An operating point at -20 C started from nodesets taken at 27 C
  fell back to source stepping and landed, in one sample, with a negative step. Causes: the false state
  above, and comparator SR latches left metastable by the first operating point or flipping as the
  temperature moves (clock low, so no projection sees them, but Newton fails there). A DC temperature sweep
  carried the solution only until the first latch flip, and its source stepping then left the reference with
  a negative drop across R0 in 7 of 99 runs. Fix: the bench sets every latch of its nodesets to a rail,
  loads the circuit afresh at each other temperature (a cold start, as every run makes), and judges every
  operating point by the state of the bias and the reference (V_T ln 8 across R0, both start-up nodes low).
- **Positive feedback read as a margin.** The reference loop bench took the loop's phase at low frequency as
  its zero, so with the OTA inputs swapped it read 247.6 deg of phase margin and passed. Fix: a loop whose
  low-frequency phase lies beyond 90 deg is taken 360 deg lower, so it reads a negative margin (-112 deg at
  tt). At ss_cold and ff_hot that loop latches and the bench stops with no unity crossing, so the planted fault
  is aimed at the startup bench, where it leaves the reference 88 to 96% off after the 1 ms ramp.
- **Code 31 from code 0.** An operating point at code 31 from the nodesets of code 0 fell back to source
  stepping at ss_cold. Fix: the far-temperature step is built from single bits, as at the corner's own
  temperature.

Trim bench and calibration tone
-------------------------------

- **Tone at a sharp minimum.** The calibration tone of 0.12105 of the clock came from a quick scan, and the
  fine scan shows it is a lucky point: 0.38 mV of count error there, 2.51 mV 20 Hz above it, and a median of
  0.96 mV over +-150 kHz. No tone near 1 MHz has a flat error. Fix: none in the logic yet. The tone is kept,
  it must be locked to the clock's crystal, and the trim bench also runs tones 100 Hz either side of it.
- **Cases lost in the test folder.** cocotb runs its test in the run folder, so the bench's cases, given by a
  relative path, were not found and the test failed at 0 ns. Fix: the bench hands cocotb absolute paths.
- **Icarus time.** Every calibration costs about 0.6 s of Icarus CPU as its own instance in one wrapper
  (14432 cycles), whatever the number of instances, so 420 cases took 250 s. Fix: 252 cases (three start
  phases, own offsets only at +-3 sigma), about 130 s, and the words of all parts are made in one numpy call
  a cycle.
- **Count worth more at 400 mV.** Near zero a count of 2048 samples is worth A pi / 2048 of offset, 0.61 mV at
  400 mV against 0.23 mV at 150 mV. The trim bench ran 150 mV alone, and the same cases at 400 mV left up to
  2.26 mV with the fixed windows (Design review, review of the signed-off converter, SR1). Fix: windows of whole tone periods, opened and closed on a rising edge of each path's own sign bit,
  248 periods for bits 4 to 2 and 496 for bit 1, bit 0 and the neighbour.
- **Comb of 23/190 at 400 mV.** A first sweep of the new windows over +-500 Hz in 20 Hz steps at 400 mV (model
  with the logic in Verilator, the tt DAC table of the CI run of commit 35dfddd, seven cases a tone) left 1.0 to 1.6 mV on most tones, but
  4.83 mV at +20 Hz, 3.11 mV at -240 Hz and 2.17 mV at +120 Hz. 23/190 of the clock lies 21 Hz above the
  tone and 19/157 lies 245 Hz below it. Near such a fraction the sampled phases form a comb that hardly moves
  within a window, so the count steps by whole teeth (about 13 mV apart at 400 mV for 190 teeth) and neither
  longer windows nor whole periods help. A sweep of +-10 Hz in 1 Hz steps still left 3.11 mV at +9 Hz. Fix:
  the datasheet holds the tone to +-5 Hz of 0.12105 of the clock, which a tone made from the clock's crystal
  meets, and the trim bench sweeps that tolerance in 1 Hz steps at 150, 250 and 400 mV.
- **No top handle without public signals.** The cocotb runner makes every signal of the 651 calibration
  instances public, which doubled the Verilator build's CPU. Turned off with ``--no-public-flat-rw``, cocotb
  found no root handle and the test did not start. Fix: ``--no-public-flat-rw --public-depth 1``, which keeps
  the top ports visible.

Logic flow
----------

- **Hold buffers from the setup uncertainty.** The first constraints set one clock uncertainty of 0.5 ns for
  setup and hold alike, so the repair after clock tree synthesis found 103 hold misses of up to 0.19 ns at the
  fast view and inserted 149 delay buffers (20 % more area). Fix: 0.5 ns for setup and 0.1 ns for hold. The
  tree's skew at 8 MHz needs no more, and the repair then found no hold miss.
- **Work folder emptied with sources in it.** The flow script empties its work folder before each run, and a
  trial run given a source folder as its work folder deleted it. Fix: the script takes only a new or empty
  folder, or one that it marked as its own on an earlier run.

Model bench
-----------

Failures met while building the ``model`` bench, which fills the phase model from operating points, trip
points and ``.noise`` of the whole core at the corner. Figures are from ``signoff sim signoff/tanphi.toml
model`` with the extracted array and the other blocks from their schematics.

- **Device noise missed by the check.** ngspice names a resistor's noise vector ``onoise_r.NAME`` but a
  MOSFET's ``onoise.m.NAME``, so a check that read only ``onoise_*`` vectors never saw a transistor, and the
  kit's negative thermal noise of a fully-on nfet_g5v0d10v5 would have passed it. Fix: every ``onoise*``
  vector but the total is checked for a negative or unfinished density.
- **Noise source without an AC value.** ``.noise`` stops with "ac input not found" on a source that has no AC
  magnitude, and the bench's I and Q sources have none. Fix: the bench sets the magnitude of the one source it
  refers to and clears it afterwards.
- **Trip search too narrow for the model.** The converter session's search spans +-12 deg. A common input
  offset beyond the trim's reach carries the flips out of it: with the 32 mV that the planted transconductor
  fault leaves on I and Q, the model puts flips up to 17 deg from their boundaries at 150 mV, and the run
  would stop instead of giving the model its figure. Fix: the model bench searches +-45 deg in 11 steps
  (0.04 deg). Each comparator's bit changes once inside that window.
- **Own offsets from the DAC bench's trip search.** That search is centred on the input that brings P4 and P0
  to zero, without the comparator, and spans +-12 mV. A comparator with a systematic offset above about
  18 mV stops it with no flip. The design's comparators stay far below that (1.5 mV sigma), so the search
  stands, and the model bench checks its result against the offsets from the node levels and the trip points
  (within 0.5 mV). The planted fault of the model is therefore placed in the transconductor.
- **Comparators alone decided from metastable latches.** The first cut of the comparators' own deck set
  nodesets on q and qb alone. Its operating point took gmin stepping and left every SR latch at 0.84 V (tt),
  and from there the first decision read about 1 mV low: trip points of -0.69 to -1.00 mV against +0.03 mV
  from latches held high, and a trip shift of -1.0 to -1.3 mV/V that put the predicted ripple shift at
  0.005 deg instead of 0.0002 deg (at ss_cold the same deck gave trip points near +0.02 mV). A probe of q
  0.5 ns into the run read 0.84 V. Fix: the deck is loaded again with its
  whole operating point as nodesets and the latches at their rails, as the converter session does, and a run
  whose q does not start within 10% of its supply fails. The same deck run by hand with ``ngspice -b``, without
  signoff's ``ngbehavior=hsa``, kept the latches held high and hid the fault, so hand runs take signoff's
  ``.spiceinit``.
- **Trip points of the comparators alone did not follow the supply.** With the static runs' trtol = 1 and the
  default reltol, the trip points at VDD - 15 mV, VDD and VDD + 15 mV fell on one step of the 0.24 uV
  bisection for two of the three classes and 2.7 uV off for the third (tt). Fix: reltol = 1e-4 in those runs,
  after which every class rises with the supply by one or two steps. The comparator deck's CPU rose from 14 s
  to 21 s at tt.

Logic in the converter session
------------------------------

- **Tone twice as slow with the logic.** Any XSPICE device in the circuit (the bridges and d_cosim) makes
  ngspice drop trtol from 7 to 1 for the whole circuit, which the log only states in one line. The tone then
  took 1.56 s of CPU a cycle at tt against 0.83 s without the logic. Fix: ``set xtrtol=7`` before the tone,
  which keeps its own tolerance (1.33 s, with 4% more time points than without the logic). The rest of the
  cost is the co-simulation itself, and it stays in the open item on the session's CPU budget.
- **Stuck-bit test too strict.** The first unit test expected code faults to equal the invalid words of a
  stream with d3 held high, but a held bit also turns one valid word into another valid word two sectors
  away. Fix: the test asks for at least the invalid words.

Sign-off run time
-----------------

- **Projections read too early in a short run.** With the trim search and the trip search moved to runs of one
  decision from latches held high, the flips stayed those of the runs of two decisions at every corner, but the
  projections sampled at the clock edge lacked the 10 to 90 uV that the earlier decision leaves on the nodes.
  That moved trip points by up to 0.09 mV, and in the ripple session at ff_hot it tipped the last window's
  choice from code 15 to code 16 on both paths. Fix: the bisection runs on
  one decision, and the projections that give a value (both candidates of the last window, and one run at
  the upper end of each flip) come from a run of two decisions, as the tone reads its own.
- **Metastable latches lost on reloading.** The ripple session's short runs must start from the metastable
  latches that the session's first operating point leaves, but a reload after the trim search took its
  operating point from nodesets that held every latch high, so the latches came back held. Fix: the session
  keeps the latch voltages of its first operating point and sets them as the nodesets of those runs.
- **Circuit reloaded on a moved supply.** The first ripple session of the new order reloaded the circuit for
  its swept runs while the supply still stood 15 mV high from the last short run, and the reload check saw a
  projection node move by 14.7 mV and stopped the session. Fix: the supply is set back before every reload.
- **Step cap on metastable decisions.** A 1 ns step cap, which leaves the flips of runs from held latches
  unchanged, moved the flips of the ripple's short runs from metastable latches by a step of the search (the
  shift at tt, pair 3, from 0.352 to 0.305 deg). Fix: those runs keep ngspice's own cap of 0.18 ns.
- **trtol 3 in the DAC bench.** A truncation tolerance of 3 in place of 1 gave the same flips in the converter
  session at every corner and cut its trip search by a third, but in the DAC bench at 85 C it moved the I and
  Q own offsets by one and two steps of the search (0.05 and 0.09 mV), which moved residual_drift from 1.51
  to 1.60 mV. Fix: none kept; every static run stays at trtol 1.
- **Start-up bench stuck near 0 V.** With signoff's start-up settings (``ngbehavior=hsa`` and
  ``ng_nomodcheck``), the 1 ms ramp at ff_hot took 5000 steps and most of 8.5 CPU-minutes in its first 0.4 us,
  where the supply is under a millivolt and the body nodes of the transconductors' devices jitter at
  microvolts. First steps of 1 and 10 ns both fell into it, and 50, 100 and 200 ns did not. Raising gmin to
  1e-10 helped only in part and moved the settle times. Fix: the slow ramp's transient takes a 100 ns first
  step; its figures and those of the 1 us ramp are unchanged at every corner.
- **Nodesets for the first operating point.** Starting the session's first operating point from nodesets near
  the conducting state of the bias and reference (as the start-up bench does), or solving it with KLU, still
  ended in gmin stepping at tt and took as long (6.2 to 7.7 s), and it left all eight SR latches metastable
  where the plain start leaves five of them at a rail. The ripple's short runs start from that state, so their
  figures would have moved. spice3 gmin stepping in place of the dynamic one (``gminsteps`` 10 or 20) took
  4.9 s, but fell over to source stepping and also left every latch metastable. Fix: none kept; the first
  operating point starts from 0 V with the sparse solver and ngspice's own stepping.
- **Logic image under a path with capitals.** A conv session run from a copy of the project in a folder named
  with a capital letter loaded no logic: ngspice lowers the case of the netlist line that names the compiled
  image, so d_cosim found no file and the tone's codes gave 208 code faults at tt. Fix: the session stops with
  that reason before it loads the logic; the project must sit under a path in lower case.
- **Ring dummies simulated.** The extracted array keeps its 72 ring dummies as devices, each with all four
  terminals on VSS: they carry no current and their capacitances join VSS to itself, yet ngspice evaluated
  their models at every time point, 10% of the converter's devices. Fix: the converter sessions simulate a copy
  of the extracted netlist in which each dummy stands in as a subcircuit with no transistor (``tanphi.netlist``);
  a 32-cycle tone at tt gave the same projections to the last digit with 15% less CPU.
- **Mismatch draws shifted by the dummies left out.** The first cut of that copy dropped the dummies. Its CI
  run (commit 2d33cd6) gave the nominal sessions' figures unchanged but a new draw in every mismatch sample:
  ngspice draws mismatch in netlist order, so every device after the first dummy took other draws, and the
  worst boundary error over the mismatch set went from 3.052 to 1.971 deg, the trim reach rows by up to
  1.5 mV. Fix: each dummy stands in as a subcircuit that makes the same four draws as the kit's NMOS and holds
  one resistor across its own net, and the session's first operating point takes the extracted netlist as it is,
  so the reload check compares the two and stops at a changed draw (it did, at 7.6 mV, before the draws were
  counted right). Mismatch samples 1 and 2 at tt then gave the same projections to the last digit as with the
  extracted netlist.
- **Held-latch trip points checked on the nominal part alone.** The trip search on one decision from latches
  held high was checked against the runs of two decisions at the nominal part of each corner, where the trip
  points agreed within 12 uV. Side by side with the CI run of commit 663c04c, the trip points of 17 of the 18
  mismatch sessions moved by one or two steps of the bisection (0.17 to 0.37 mV), and in three of the 18
  sessions the last window then kept the other of two codes whose residuals lay within 0.2 mV of a tie, which
  moved those sessions' boundaries by up to 0.7 deg. Fix: none in the product; the two-decision bisection
  would cost about 70 CPU-minutes more a CI run. The moves stand in the run-time notes, and the bench's comment
  says what was checked.

Drawn comparator
----------------

Failures met while drawing ``tanphi_comp`` (``layout/tanphi_comp.tcl``) and building its trip bench. In the
schematic at tt, 1 fF more on outn moves the trip point by 5.9 mV and 1 fF more on midn by 8.1 mV, so every
pair of nets must match to a few hundredths of a femtofarad before the 0.5 mV row can hold.

- **Unbalanced crossings.** In the first drawing midn carried 0.106 fF less than midp, because midp's join
  sat beside the inp gate pads, and outn 0.127 fF more to VDD than outp. Fix: wherever an n net crosses its p
  partner, each takes one run of the same length between shields (tail shields for the mid nodes, VDD shields
  for the outputs). The pairs then matched within 9 aF.
- **Input tracks one above the other.** With inp's gate track above inn's, inp carried 0.061 fF more coupling
  to the mid nodes, which fall at every decision, and the trip bench read 0.13 to 0.21 mV at tt. Fix: the gate
  drops are mirror images, and the two tracks cross on the clock axis.
- **Bridge at the crossing.** A metal3 bridge where the input tracks cross put 0.13 fF more of the mid nodes
  on inn. Fix: inn passes under inp on metal1; tt then read 0.099 mV.
- **Two DRC errors.** poly.2 between the PMOS load and the outn reset switch (0.015 um short), and a met2.2
  notch at the outn via beside the NAND latch. Fix: the reset row moved up 0.2 um, and the metal2 jog there
  takes the via's own height.
- **Trip bench too slow.** Ten comparators in one transient took 4 ms a time point and 500 points a cycle, and
  one ramp of +-2 mV at 10 uV a cycle would still have taken about 25 minutes a corner. Fix: the levels run
  one after another with a 5 ns step cap (0.4 uV of trip move on the schematic), each with a coarse ramp of
  200 uV a cycle and then a fine one of 10 uV a cycle across +-200 uV of the coarse trip point; about
  4.7 CPU-minutes a corner.

Drawn trim reference
--------------------

Failures met while drawing ``tanphi_ref`` (``layout/tanphi_ref.tcl``).

- **Resistor width the kit does not draw.** The reference's resistors and the transconductor's degeneration
  were res_high_po 1 um wide, which Magic's generators cannot draw. Fix: every one moved to 1.41 um with its
  resistance kept at tt and 27 C within 0.003% (R0 one strip of 131.61 um, R1A eleven of 130.37 um and R1B
  eleven of 127.8 um in series, R_s one of 109.04 um); the DAC step moved from 2.213 to 2.2126 mV at tt. The
  schematic note first gave the ten inner contact pairs of each series as 11.07 um; the lengths are right and
  the note now gives 12.07 um.
- **Strip lengths checked on another model.** The first check of the series strips used the kit's
  libs.ref resistor model and called 130.37 and 127.8 um 0.07% short. The sign-off simulates the combined
  models, where 11 strips of 130.37 um match the schematic's 1446.14 um within 0.0003% at tt. Fix: the
  lengths above, checked on the combined models.
- **Tap-ring corners.** The ring's horizontal rails butted the vertical taps with contacts at their ends
  (licon.2, ct.2, li.1 in both decks). Fix: the rails run to the taps' outer edge and keep their contacts
  0.6 um from the ends.
- **Via beside a contact.** The ibr via on the MT gate strip sat 0.12 um diagonally from a contact's metal
  (m1.2). Fix: the via at a gate's centre.
- **Floating dummy gates.** The VDD gate strips of the dummy rows stopped 0.055 um short of the inner strip, so
  three gate nets floated and LVS failed. Fix: the pieces overlap.

Converter sessions on the drawn blocks
--------------------------------------

- **Stand-ins for one model alone.** The idle-device stand-ins reproduced the mismatch draws of the kit's
  1.8 V NMOS only. The drawn reference adds 62 idle lvt PMOS and 4 idle NMOS dummies, and its mirror 112 units
  on eight pairs of nets, which the conv tone would have evaluated at every time point. Fix: the sessions merge
  every set of exactly parallel transistors into one instance with mult and m equal to the count
  (``tanphi.netlist.merged_parallel``). At tt and 150 mV on the extracted array this gave the same trip points
  and boundaries with 44% less CPU a tone cycle; it draws new mismatch samples.
- **Singular matrix at a PNP emitter.** The first CI run with the drawn reference (commit 7eeb65f) lost one conv
  session, ff_hot sample 2: an operating point of the independent model at trim code 4 fell back from gmin to
  source stepping, and on the way ngspice reported a singular matrix at the internal emitter node of one of
  Q2's eight PNPs, which the session treats as a failed simulation. The extraction keeps Q2 as eight devices
  where the schematic has one of m = 8. Fix: the merge takes in bipolars with the same three nets, so Q2 is one
  instance of mult and m 8 again; the same session then ran through without the warning.
- **Schematic device names in two benches.** The headroom bench and the model's comparators alone probed the
  comparator's devices by their schematic names (xminp, xmtail, xmlatn), which the extraction renumbers and
  splits into fingers whose drain and source may lie either way round. Fix: the devices are found by their nets
  (``tanphi.netlist.fingers``), and the headroom bench, now a command that fills its deck, takes vgs and vds at
  the fingers' terminals. On the schematic at ss_cold, run together with the 1.41 um resistors, the pair's
  overdrive margin read 63.43 mV against 63.24 mV before both changes, and the tail's 923 mV against 913 mV.
  The tail's move is the drop across the kit's own source resistance, which the device's internal vgs leaves
  out.
