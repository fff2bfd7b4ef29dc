ve_sehpl_x1
===========

ve_sehpl_x1 is the hardened pulsed latch of the paper "Low-Power Soft Error Hardened Latch" (Journal of Low Power Electronics, 2010), Section 3, re-sized for SG13G2 at 1.2 V. It is written by the short pulse that ve_pulsegen_x1 makes after every CK edge. Two local loops hold the stored value, one of them behind a low-pass filter and a Schmitt trigger, and a C-element changes the cell's state only when both loops agree. Each loop is closed through a guard gate fed by the other loop and by the cell's state, so a loop that a hit has flipped is driven back. A hit on one storage node therefore leaves the stored value unchanged and heals, and a data glitch shorter than the filter's delay is not captured.

Reconstruction
--------------

The paper's Figure 3 is not in the available copy, so the circuit is rebuilt from the text of Section 3. The text names the transmission gates TG1 and TG2 of the normal and the filtered data path, the feedback pairs X3 with TG3 and X4 with TG4, the hysteresis devices MP3 and MN3 of the Schmitt trigger, the C-element MP4, MP5, MN4 and MN5, and the sensitive nodes B1, C1, B2 and C2. The design review of the plan found that a Schmitt stage placed straight in front of the C-element inverts the filtered path against the normal one, so that the C-element inputs never agree (finding O1). It also found that a Schmitt input fed by TG2 and left floating in hold loses its value to a small hit or to hot leakage (finding L3). The reconstruction therefore closes each path into a loop and takes the C-element inputs from the same point of both loops.

Section 3 also says that the dual feedback loop connection and the C-element remove the effect of a single hit. A loop closed only on itself does not do that. In the first drawing, whose loops were, a hit that flipped a loop left it wrong until the next write, which the upset bench counts as a latent flip (design review H1). Here the feedback gate of each loop is a guard gate, an inverting C-element whose inputs are the other loop's output and mb. X3 takes c2 and mb and drives f1, and X4 takes c1 and mb and drives f2. In hold, after a hit flips loop 1, c2 and mb still agree on the stored value, so X3 drives f1 and, through TG3, b1 back to its level. A hit on loop 2 heals the same way through X4. A hit on m or mb makes the inputs of both guard gates disagree, so both leave f1 and f2 undriven and the loops keep their charge while the C-element, whose inputs still agree, restores m. No single node drives both loops, which is what the feedback from m through inverters of their own did wrong (see Loop schemes below).

Section 4 of the paper notes that the output polarity is inverted and that an inverter is added at the inputs where needed. Here each path has its own input inverter inside the cell, because a hit on one write node during the pulse would otherwise drag a shared D net and write the partner path through its own gate.

Circuit
-------

D drives two input inverters. The first drives node d1, which TG1 passes onto node b1 while CLK is high and CLKB low. The inverter X1 drives c1 from b1. In hold, the guard gate X3 drives f1 from c2 and mb, and TG3 closes the loop from f1 onto b1. The second input inverter drives d2, which TG2 passes onto b2. TG2 is of the least width, and its on-resistance with the capacitance of b2 forms the low-pass filter. The Schmitt-trigger inverter X2 (MP1, MP2, MN1, MN2) drives c2 from b2, with its hysteresis from MP3 and MN3. In hold, the guard gate X4 drives f2 from c1 and mb, and TG4 closes the loop onto b2. The Schmitt input is driven in hold whenever the guard's inputs agree, and holds its charge for the few hundred picoseconds that a hit on c1, m or mb keeps them apart. TG2 and the Schmitt trigger are meant to hold back a D pulse of the specification's 100 ps from c2. No run of the cell as drawn has measured that yet. The transient filter bench that measures the widest such pulse is pending as vettedlatch:spec:set_sehpl_x1. The C-element takes c1 and c2 and drives node m. The keeper inverter MPK, MNK drives mb from m, and the weak feedback inverter MPW, MNW, 0.15 um wide and 0.5 um long, holds m from mb while the C-element inputs disagree. mb also feeds both guard gates. The output inverter drives Q_N from mb.

.. list-table:: Polarity, with D at 1
   :header-rows: 1

   * - node
     - level
     - held by
   * - d1, d2
     - 0
     - input inverters
   * - b1, c1
     - 0, 1
     - loop X1, X3, TG3, X3 fed from c2 and mb
   * - b2, c2
     - 0, 1
     - loop X2, X4, TG4, X4 fed from c1 and mb
   * - m
     - 0
     - C-element, both inputs at 1
   * - mb
     - 1
     - keeper inverter
   * - Q_N
     - 0
     - output inverter

So Q_N is the complement of D, which the Liberty function IQN states, and the C-element only drives m when c1 and c2 agree. A hit that flips one loop leaves m held by the keeper until the loop's guard gate has driven it back. The upset bench counts a storage node still wrong 3 ns after a hit as a latent flip, apart from upsets, and the specification allows none.

The keeper on m is sized against the C-element. Its weak feedback inverter MPW, MNW is 0.15 um wide and 0.5 um long, against stacks of two 1.0 um PMOS and two 0.64 um NMOS of 0.13 um in the C-element, so the C-element overturns it in every write at tt and ss, as the logic check of `signoff run` and the characterised least write pulse show at both corners. It has a quarter of the gate area of a 0.3 um by 1 um pair of the same strength, which keeps the load on mb low, and mb feeds the guard gates as well as the output inverter. While the C-element's inputs disagree the keeper alone holds m, against the steady currents of the Keeper section below. They are thousands of times the leakage of m at 125 C. The upset bench pushes m with 2 uA after every hit and counts a loss as an upset.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - role
     - NMOS W (um)
     - PMOS W (um)
   * - MND1, MPD1
     - input inverter of the normal path, D to d1
     - 0.30
     - 0.45
   * - MNT1, MPT1
     - TG1, d1 to b1, gated by CLK and CLKB
     - 0.42
     - 0.64
   * - MNX1, MPX1
     - X1, b1 to c1
     - 0.42
     - 0.64
   * - MNX3C, MNX3M, MPX3C, MPX3M
     - X3, guard gate, c2 and mb to f1, the devices on c2 at the supply
     - 0.30
     - 0.30
   * - MNT3, MPT3
     - TG3, f1 to b1, gated by CLKB and CLK
     - 0.30
     - 0.30
   * - MND2, MPD2
     - input inverter of the filtered path, D to d2
     - 0.30
     - 0.45
   * - MNT2, MPT2
     - TG2, d2 to b2, the filter's resistance
     - 0.30
     - 0.30
   * - MN1, MN2, MP1, MP2
     - X2, Schmitt-trigger inverter, b2 to c2
     - 0.42
     - 0.64
   * - MN3, MP3
     - hysteresis of X2, from c2 onto the stack nodes sn and sp
     - 0.30
     - 0.30
   * - MNX4C, MNX4M, MPX4C, MPX4M
     - X4, guard gate, c1 and mb to f2, the devices on c1 at the supply
     - 0.30
     - 0.30
   * - MNT4, MPT4
     - TG4, f2 to b2, gated by CLKB and CLK
     - 0.30
     - 0.30
   * - MN4, MN5, MP4, MP5
     - C-element, c1 and c2 to m
     - 0.64
     - 1.00
   * - MNK, MPK
     - keeper inverter, m to mb
     - 0.42
     - 0.64
   * - MNW, MPW
     - weak feedback, mb to m, 0.5 um long
     - 0.15
     - 0.15
   * - MNO, MPO
     - output inverter, mb to Q_N
     - 0.74
     - 1.12

All devices are sg13_lv_nmos and sg13_lv_pmos, 0.13 um long except MNW and MPW. The sizes are recorded in the schematic cells/ve_sehpl_x1/ve_sehpl_x1.sch. The guard gates are of the least contacted width. The keeper's size was chosen from the write times of unhit reference runs of the upset bench on the schematic, and the other sizes from ngspice runs of the schematic at tt and ss. Those runs are not kept in the project. The figures below come from the characterisation of the extracted netlist, which supersedes them.

Loop schemes
------------

Three ways of closing the loops were compared with the choice on the schematic, each made from it by a patch and run through the upset bench at tt and ss with `signoff sim --schematic`, and through the characteriser at the first index point, by `make loops-study`. The guard gates are the scheme drawn. self_closed is the deliberate test bug tests/faults/sehpl_loops_self_closed.patch, in which both devices of each guard stack are gated by the loop's own c node, so that each loop is closed on itself as in the first drawing. m_fed (cells/ve_sehpl_x1/schemes/m_fed.patch) feeds X3 and X4 from m through an inverter of their own each. clocked_guard (cells/ve_sehpl_x1/schemes/clocked_guard.patch) puts CLK and CLKB into the guard stacks at the supply end and drops TG3 and TG4, so no f node is left to float. All four share the keeper of 0.15 by 0.5 um. The schematic has no wiring capacitance, so its delays are shorter than the extracted cell's and its pulse at the far end is narrower. Where the bench stopped, the table gives its reason in place of the figures.

.. include:: ve_sehpl_x1_loops.inc

The table comes from `make loops-study` of 2026-12-21, with each net hit in the senses its diffusions allow. The loops closed on themselves leave a latent flip after most hits in hold, 164 at tt and 230 at ss. Feeding both loops from m heals every loop, but a hit on m then reaches both loops before the C-element has restored m, and flips the cell at ss, in hold from 25 fC. At tt the same scheme gives a charge ladder on m, pulled up 100 ps before closing, that fails below a charge that holds, which the bench refuses. The clocked guard heals every loop as the guard gates do, but its stacks load b1 and b2, which slows the write, so more hits before the closing edge upset it, 65 at tt and 11 at ss against 33 and none, and D to Q_N is 7% longer. The guard gates heal every loop with the fewest upsets and the same 38 devices, so they are drawn. On the schematic their upsets all fall 200 ps before closing, and those of the clocked guard 200 or 100 ps before it.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - D
     - input
     - data
   * - CLK
     - input
     - write pulse, the latch is transparent while it is high
   * - CLKB
     - input
     - complement of CLK
   * - Q_N
     - output
     - stored value, the complement of D
   * - VDD, VSS
     - supply
     - 1.2 V and ground

The storage nodes b1, c1, b2, c2, m and mb are named in lower case in the schematic, so that benches find them in the extracted netlist. cells/ve_sehpl_x1/ve_sehpl_x1.toml lists them, the keeper node m, the nets c1 and c2 that the upset bench holds wrong against the keeper, and the 38 redundant pairs that the pair bench finds flipping the cell together. The hardening chapter gives the pairs and the least charge of each.

Keeper
------

The weak keeper MPW and MNW holds m whenever the C-element's inputs disagree. The upset bench loads it alone: a source holds c1, or c2, at the wrong level while a steady current pushes m away from its level. The table gives the greatest steady current that the keeper holds for 20 ns, from `make upset-report` of 2026-12-21 on the extracted netlist. The bench's static current is 2 uA.

.. include:: ve_sehpl_x1_keeper.inc

The keeper holds a low m, with a stored 1, through its NMOS, which holds some 3.2 times the current of its PMOS at tt. Without MNW a low m floats, and 2 uA takes it and Q_N at tt and ss.

Timing
------

The Liberty files views/lib/tt/vettedlatch_tt.lib and views/lib/ss/vettedlatch_ss.lib hold the full tables, which `signoff run` simulates again in its logic and arcs checks. The latch is transparent while CLK is high, Q_N follows the complement of D, and Q_N holds from the falling edge of CLK. Setup and hold are stated against that falling edge, and a capture counts only when all six storage nodes have settled. The table below gives the first index point of each table, a slew of 18.6 ps and a load of 1 fF, with the kit's sg13g2_dlhq_1 at the same point of its typical Liberty file.

.. list-table:: ve_sehpl_x1 from `make liberty` of 2026-12-21, against sg13g2_dlhq_1 in sg13g2_stdcell_typ_1p20V_25C
   :header-rows: 1

   * - figure
     - ve_sehpl_x1 at tt
     - ve_sehpl_x1 at ss
     - sg13g2_dlhq_1 at typical
   * - D to output, rise and fall (ps)
     - 587.7, 493.4
     - 945.5, 804.3
     - 176.5, 156.2
   * - CLK to output, rise and fall (ps)
     - 558.3, 436.6
     - 898.7, 706.2
     - 150.5, 160.6
   * - setup of a rising and a falling D (ps)
     - 325.4, 336.4
     - 539.5, 548.9
     - 102.7, 46.5
   * - hold of a rising and a falling D (ps)
     - -63.6, -87.1
     - -98.0, -132.4
     - -95.4, -36.7
   * - least CLK pulse at CLK slews of 18.6, 174 and 329 ps (ps)
     - 269.5, 342.5, 521.6
     - 427.0, 484.0, 596.1
     - 79.8
   * - capacitance of D, CLK and CLKB (fF)
     - 3.33, 6.01, 5.79
     - 3.24, 5.96, 5.74
     - 2.28, 2.28 on GATE
   * - mean leakage (pW)
     - 376
     - 1782
     - 369
   * - area (um2)
     - 59.88
     - 59.88
     - 30.84

The output is Q_N, so a rising D gives a falling output. Against the first drawing, whose loops were closed on themselves, the guard gates and their wiring add 6.6% and 7.0% to the delay from D at tt, which was 551.3 and 461.1 ps. The delay from D holds the filtered path, whose TG2 and Schmitt trigger add their delay on purpose, so that a data glitch shorter than that delay never reaches the C-element. Setup and hold follow the definitions of the characterisation chapter. The setup covers the filtered path up to c2. When the pulse closes, a loop whose guard gate sees the other loop and mb agree is driven to their value, so a D that has reached b1 but not yet c2 is driven back out of loop 1 after the closing edge. In the setup sweep of `make liberty` of 2026-12-21 at tt, a rising D that arrives 265 ps before the closing edge is still stored, but Q_N then falls 1067 ps after D, against 489 ps with the data well ahead. The delay stays within 10% of that from 325 ps, which is the setup. The hold is set by the normal path. TG1 passes a change of D onto b1 well ahead of the filtered path, so a D that changes just before the closing edge takes b1 across mid-rail, even where the filtered path has not taken the change and the stored value stays. Loop 1 then disagrees with loop 2 until the guard gate X3 drives it back, and the hold refuses that. At the hold of the first table point b1 moves by up to 48% of the swing and c1 by up to 15%, and the table below gives each node's greatest move. `signoff run` judges the output alone and accepts holds 64 to 101 ps shorter, at which b1 crosses mid-rail, and at three of the four items b1, c1 and b2 all do. Those items stand in signoff/pending with a reason that starts with 'tool:', and tests/test_char_hold.py runs each race at both holds. The least write pulse grows with the CLK slew, since a slow edge leaves the transmission gates fully on for less of the pulse. At a CLK slew of 329 ps and tt it is the least width that reaches within 5% of the rail, 0.95 of the edge's full ramp. ve_pulsegen_x1 is sized so that its far-end pulse exceeds that least pulse, and the pulse bench states by how much.

.. include:: ve_sehpl_x1_hold.inc

.. include:: ve_sehpl_x1_setup.inc

.. figure:: ve_sehpl_x1_setup.svg

   D to output delay of ve_sehpl_x1 against the arrival of D before the falling edge of CLK, at tt and ss, from the setup sweep of `make liberty` of 2026-12-21. A curve ends at the last arrival that still writes the value.

Setup against CK
----------------

In a block the latch is written by ve_pulsegen_x1, so what a user times is the arrival of D against the CK edge. `make clock-report` sweeps that arrival in 5 ps steps with the extracted ve_pulsegen_x1 driving the pulse pins of one extracted ve_sehpl_x1. Each point writes a 1 after a falling CK edge and a 0 after the next rising one. This is Figure 7 of "Low-Power Soft Error Hardened Latch" (Journal of Low Power Electronics, 2010) for SG13G2.

.. include:: ve_sehpl_x1_clock.inc

.. figure:: ve_sehpl_x1_clock.svg

   D to output delay of ve_sehpl_x1 driven by ve_pulsegen_x1, against the arrival of D after the CK edge, at tt and ss, from `make clock-report` of 2026-12-21. A curve ends at the last arrival that still writes the value.

D may arrive well after the CK edge and still be written, because the pulse opens 230 to 430 ps after the edge and lasts 530 to 1010 ps. Where D arrives before the pulse opens, the output follows the pulse, and the delay from D falls one for one as D arrives later. In the flat part the output follows D. Near the latest arrival the delay rises, as D meets the closing edge, and the latest arrival is the last one whose delay stays within 10% of the flat part's, the setup definition of the characterisation chapter. vettedlatch.views.sweep compares it with the closing delay of CLK in the generator's Liberty file less the latch's setup at the first index point, and refuses a report where the two differ by more than 20 ps. That is the second source for this figure, and it would catch a sweep taken against the other CK edge, which moves the closing delay by 135 ps at tt. In `make clock-report` of 2026-12-21 the two agreed within 17 ps. After the characteriser began each race from a fresh write, the Liberty setup of a rising D at ss is 4.7 ps shorter, 539.5 ps, while a second run of the clocked sweep gave the same latest arrivals, so at ss a write of 1 arrives at most 875 ps after its CK edge against 896.5 ps from the Liberty files. The report refuses that 21.5 ps, so the table, plot and data below are still those of the first run, and the miss stands in signoff/pending as library:report:clock_sweep. The write leaves the 10% push-out 21.5 ps earlier than the Liberty files say, so a timer that takes the generator's closing delay less the latch's setup accepts a write of 1 at ss that arrives up to 21.5 ps too late. The arrival window is so wide because the pulse is long. The chain of the routed block has to cover the same pulse with hold cells between its stages.

Timer against the cells
-----------------------

The bench timer_ve_sehpl_x1 holds OpenSTA to the extracted cells. It runs ve_pulsegen_x1 driving one ve_sehpl_x1, with 1 fF on each pulse net and on Q_N and with D and CK at a slew of 18.6 ps. After each CK edge it writes a 1 and a 0, each over the other value written on the CK edge before, and bisects to 1 ps the latest arrival of D that writes within the 10% push-out of the flat delay. The flat delay is the least D to output delay of seven arrivals from a tenth of the pulse before it opens to three tenths after it. OpenSTA then times the same pair with the shipped Liberty of the corner and the clock lines of block/hk_regbank/constraint.sdc, with D 3 ns after each CK edge, and the latest arrival it accepts is 3 ns plus the worst slack of the latch's D check. The rows timer_rise_sehpl_x1 and timer_fall_sehpl_x1 of signoff/vettedlatch.toml require the cells' latest arrival after each CK edge to be no earlier than OpenSTA's, for both values.

.. list-table:: Latest arrival of D after the CK edge, from `signoff sim` of timer_ve_sehpl_x1 of 2026-12-21 (ps)
   :header-rows: 1

   * - corner
     - CK edge
     - value written
     - extracted cells
     - OpenSTA
     - cells less OpenSTA
   * - tt
     - rising
     - 1
     - 427.7
     - 442.5
     - -14.8
   * - tt
     - rising
     - 0
     - 422.1
     - 430.8
     - -8.7
   * - tt
     - falling
     - 1
     - 561.6
     - 577.1
     - -15.5
   * - tt
     - falling
     - 0
     - 559.0
     - 565.4
     - -6.4
   * - ss
     - rising
     - 1
     - 697.7
     - 717.9
     - -20.2
   * - ss
     - rising
     - 0
     - 699.2
     - 707.9
     - -8.7
   * - ss
     - falling
     - 1
     - 880.9
     - 906.2
     - -25.3
   * - ss
     - falling
     - 0
     - 890.1
     - 896.2
     - -6.1

OpenSTA is later than the cells at every point, by 6 to 25 ps, so both rows stand in signoff/pending. Its closing edge at the latch agrees with the simulated one within 1 ps. The latch's setup tables are characterised with CLKB switching together with CLK, while ve_pulsegen_x1 raises CLKB 25 ps at tt and 34 ps at ss before it lowers CLK at 1 fF, and behind the generator the latch needs 6 to 25 ps more setup than its tables give. No run here has shown that the early CLKB accounts for the difference. tests/test_timer.py holds OpenSTA's latest arrival of a 0 after a rising CK edge at tt within 2 ps of the closing arc less the setup read from the Liberty tables by hand, and runs the cells' search for that write with two grid arrivals and a resolution of 4 ps, whose latest arrival the ngspice program writes within the push-out, and 8 ps later does not.

Layout
------

The cell is 15.84 um wide, thirty-three sites, and 59.88 um2, which is 1.94 times sg13g2_dlhq_1 (figure sehpl_x1_per_dlhq_1 of `signoff run`). Both input inverters share a supply contact at the left end, under the input bars, and d2 leaves them on the lowest Metal2 track for the filtered path. The normal path follows with TG1, TG3, the guard gate X3 and X1, then the C-element with the keeper and its weak feedback, then the filtered path with TG2, TG4, the guard gate X4 and the Schmitt trigger, MP3 and MN3, and the output inverter in two fingers at the right end. The normal path's pair of transmission gates takes CLKB on a poly step and CLK from its Metal2 track, and the filtered path's pair takes CLK on a poly step and CLKB from its track, so that CLK and CLKB carry about the same wire and the straps of b1 and b2 run from their NMOS to their PMOS on Metal1. Six Metal2 tracks cross the cell. From the bottom they carry d2, then b1 into X1 and c1 on to X4, then CLK and after it b2 into the Schmitt trigger, then c2 and mb, and CLKB just under the VDD rail. mb swings in the opposite sense on each write just after the pulse closes, and on the next track up it coupled 1.5 fF into CLKB, which moved the closing edge by the written value and took the pulse bench's skew to 28 ps at tt and 33 ps at ss. With CLKB under the rail the coupling is 0.6 fF. Each guard gate takes its two inputs on contacts offset towards its inner node, which is contacted but not strapped. The least distance between the diffusion of b1 or c1 and that of b2 or c2 is 3.77 um, from the drain of X1 on c1 to the drain and source of TG2 on b2, measured on the layout script's placement. That is 1.01 um less than in the first drawing, because the input inverter of the filtered path moved to the left end. The spacing bench will measure it from the drawn geometry.

Each signal pin lies where no Metal2 of the cell crosses it, so the router can take a pin on a Metal2 track and leave it up or down on that track. The bars of D, CLK and CLKB are stacked at the left end, right of the d2 strap. The D bar joins the gates of both input inverters on Metal1. Each bar is long enough for two Metal2 pitches of track positions ahead of the Metal2 space to the cell's own via at its right end, so that stacked pins can take different tracks. Q_N is a bar at the right end, right of the mb via of the output inverter.

.. list-table:: Pin bars, Metal1, 0.21 um high
   :header-rows: 1

   * - pin
     - x (um)
     - y centre (um)
   * - D
     - 0.665 to 2.150
     - 1.120
   * - CLK
     - 0.665 to 2.150
     - 1.560
   * - CLKB
     - 0.665 to 2.150
     - 2.440
   * - Q_N
     - 14.800 to 15.510
     - 1.150

vettedlatch.layout.access reaches every pin at all seven offsets with one via each. The router's own pin access on the test array of the routed block chapter is the judge of all pins together.

`signoff run` passes drc, lvs, pex, lef, original and abutment for this cell.
