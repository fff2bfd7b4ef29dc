ve_sehpl_x1
===========

ve_sehpl_x1 is the hardened pulsed latch of the paper "Low-Power Soft Error Hardened Latch" (Journal of Low Power Electronics, 2010), Section 3, re-sized for SG13G2 at 1.2 V. It is written by the short pulse that ve_pulsegen_x1 makes after every CK edge. Two local loops hold the stored value, one of them behind a low-pass filter and a Schmitt trigger, and a C-element changes the cell's state only when both loops agree. A hit on one storage node therefore leaves the stored value unchanged, and a data glitch shorter than the filter's delay is not captured.

Reconstruction
--------------

The paper's Figure 3 is not in the available copy, so the circuit is rebuilt from the text of Section 3. The text names the transmission gates TG1 and TG2 of the normal and the filtered data path, the feedback pairs X3 with TG3 and X4 with TG4, the hysteresis devices MP3 and MN3 of the Schmitt trigger, the C-element MP4, MP5, MN4 and MN5, and the sensitive nodes B1, C1, B2 and C2. The design review of the plan found that a Schmitt stage placed straight in front of the C-element inverts the filtered path against the normal one, so that the C-element inputs never agree (finding O1). It also found that a Schmitt input fed by TG2 and left floating in hold loses its value to a small hit or to hot leakage (finding L3). The reconstruction therefore closes each path into its own loop and takes the C-element inputs from the same point of both loops.

Section 4 of the paper notes that the output polarity is inverted and that an inverter is added at the inputs where needed. Here each path has its own input inverter inside the cell, because a hit on one write node during the pulse would otherwise drag a shared D net and write the partner path through its own gate.

Circuit
-------

D drives two input inverters. The first drives node d1, which TG1 passes onto node b1 while CLK is high and CLKB low. The inverter X1 drives c1 from b1. In hold, X3 drives f1 from c1 and TG3 closes the loop from f1 onto b1. The second input inverter drives d2, which TG2 passes onto b2. TG2 is of the least width, and its on-resistance with the capacitance of b2 forms the low-pass filter. The Schmitt-trigger inverter X2 (MP1, MP2, MN1, MN2) drives c2 from b2, with its hysteresis from MP3 and MN3. In hold, X4 drives f2 from c2 and TG4 closes the loop onto b2, so the Schmitt input is always driven. TG2 and the Schmitt trigger are meant to hold back a D pulse of the specification's 100 ps from c2. No run of the cell as drawn has measured that yet. The transient filter bench that measures the widest such pulse is pending as vettedlatch:spec:set_sehpl_x1. The C-element takes c1 and c2 and drives node m. The keeper inverter MPK, MNK drives mb from m, and the weak feedback inverter MPW, MNW, 1 um long, holds m from mb while the C-element inputs disagree. The output inverter drives Q_N from mb.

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
     - loop X1, X3, TG3
   * - b2, c2
     - 0, 1
     - loop X2, X4, TG4
   * - m
     - 0
     - C-element, both inputs at 1
   * - mb
     - 1
     - keeper inverter
   * - Q_N
     - 0
     - output inverter

So Q_N is the complement of D, which the Liberty function IQN states, and the C-element only drives m when c1 and c2 agree. A hit that flips one loop leaves m held by the keeper, and that loop stays wrong until the next write. The upset bench counts such a latent flip apart from upsets.

The keeper on m is sized against the C-element. Its weak feedback inverter MPW, MNW is 0.3 um wide and 1 um long, against stacks of two 1.0 um PMOS and two 0.64 um NMOS of 0.13 um in the C-element, so the C-element overturns it in every write at tt and ss, as the logic check of `signoff run` and the characterised least write pulse show at both corners. While the C-element's inputs disagree the keeper alone holds m. It then holds a high m against a steady current of 11.6 uA at tt and 7.9 uA at ss, and a low m against 34.7 uA at tt and 18.0 uA at ss, from the current ramps of tests/test_seu.py on the schematic netlist. That is thousands of times the leakage of m at 125 C. The upset bench pushes m with 2 uA after every hit and counts a loss as an upset.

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
   * - MNX3, MPX3
     - X3, c1 to f1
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
   * - MNX4, MPX4
     - X4, c2 to f2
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
     - weak feedback, mb to m, 1 um long
     - 0.30
     - 0.30
   * - MNO, MPO
     - output inverter, mb to Q_N
     - 0.74
     - 1.12

All devices are sg13_lv_nmos and sg13_lv_pmos, 0.13 um long except MNW and MPW. The sizes are recorded in the schematic cells/ve_sehpl_x1/ve_sehpl_x1.sch. They were chosen from ngspice runs of the schematic at tt and ss that are not kept in the project. The figures below come from the characterisation of the extracted netlist, which supersedes them.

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

The storage nodes b1, c1, b2, c2, m and mb are named in lower case in the schematic, so that benches find them in the extracted netlist. cells/ve_sehpl_x1/ve_sehpl_x1.toml lists them, the keeper node m, and the twelve redundant pairs that the upset bench finds flipping the cell together. Four of them, b1 or c1 with b2 or c2, flip both loops. The other eight pair one node of either loop with m or mb, because a loop that a hit has flipped leaves m to the keeper, which the second hit then overturns.

Timing
------

The Liberty files views/lib/tt/vettedlatch_tt.lib and views/lib/ss/vettedlatch_ss.lib hold the full tables, which `signoff run` simulates again in its logic and arcs checks. The latch is transparent while CLK is high, Q_N follows the complement of D, and Q_N holds from the falling edge of CLK. Setup and hold are stated against that falling edge, and a capture counts only when all six storage nodes have settled. The table below gives the first index point of each table, a slew of 18.6 ps and a load of 1 fF, with the kit's sg13g2_dlhq_1 at the same point of its typical Liberty file.

.. list-table:: ve_sehpl_x1 from `make liberty` of 2026-12-20, against sg13g2_dlhq_1 in sg13g2_stdcell_typ_1p20V_25C
   :header-rows: 1

   * - figure
     - ve_sehpl_x1 at tt
     - ve_sehpl_x1 at ss
     - sg13g2_dlhq_1 at typical
   * - D to output, rise and fall (ps)
     - 551.3, 461.1
     - 875.4, 744.0
     - 176.5, 156.2
   * - CLK to output, rise and fall (ps)
     - 517.5, 451.4
     - 820.4, 727.4
     - 150.5, 160.6
   * - setup of a rising and a falling D (ps)
     - 170.8, 278.6
     - 278.6, 453.6
     - 102.7, 46.5
   * - hold of a rising and a falling D (ps)
     - -110.5, -112.1
     - -183.9, -179.2
     - -95.4, -36.7
   * - least CLK pulse at CLK slews of 18.6, 174 and 329 ps (ps)
     - 245.8, 326.5, 442.2
     - 400.8, 470.2, 571.0
     - 79.8
   * - capacitance of D, CLK and CLKB (fF)
     - 4.77, 6.37, 6.50
     - 4.67, 6.33, 6.45
     - 2.28, 2.28 on GATE
   * - mean leakage (pW)
     - 500
     - 2177
     - 369
   * - area (um2)
     - 58.06
     - 58.06
     - 30.84

The output is Q_N, so a rising D gives a falling output. The delay from D holds the filtered path, whose TG2 and Schmitt trigger add their delay on purpose, so that a data glitch shorter than that delay never reaches the C-element. The setup of a falling D is the longer one, because b2 then has to rise through TG2 past the Schmitt trigger's upper threshold. The least write pulse grows with the CLK slew, since a slow edge leaves the transmission gates fully on for less of the pulse. ve_pulsegen_x1 is sized so that its far-end pulse exceeds that least pulse, and the pulse bench states by how much.

.. include:: ve_sehpl_x1_setup.inc

.. figure:: ve_sehpl_x1_setup.svg

   D to output delay of ve_sehpl_x1 against the arrival of D before the falling edge of CLK, at tt and ss, from the setup sweep of `make liberty`. A curve ends at the last arrival that still writes the value.

Setup against CK
----------------

In a block the latch is written by ve_pulsegen_x1, so what a user times is the arrival of D against the CK edge. `make clock-report` sweeps that arrival in 5 ps steps with the extracted ve_pulsegen_x1 driving the pulse pins of one extracted ve_sehpl_x1. Each point writes a 1 after a falling CK edge and a 0 after the next rising one. This is Figure 7 of "Low-Power Soft Error Hardened Latch" (Journal of Low Power Electronics, 2010) for SG13G2.

.. include:: ve_sehpl_x1_clock.inc

.. figure:: ve_sehpl_x1_clock.svg

   D to output delay of ve_sehpl_x1 driven by ve_pulsegen_x1, against the arrival of D after the CK edge, at tt and ss. A curve ends at the last arrival that still writes the value.

D may arrive well after the CK edge and still be written, because the pulse opens 230 to 430 ps after the edge and lasts 530 to 1010 ps. Where D arrives before the pulse opens, the output follows the pulse, and the delay from D falls one for one as D arrives later. In the flat part the output follows D. Near the latest arrival the delay rises, as D meets the closing edge. The latest arrival agrees with the closing delay of CLK in the generator's Liberty file less the latch's setup at the first index point within 9 ps, and vettedlatch.views.sweep refuses a report where the two differ by more than 20 ps. That is the second source for this figure, and it would catch a sweep taken against the other CK edge, which moves the closing delay by 135 ps at tt. The arrival window is so wide because the pulse is long. The chain of the routed block has to cover the same pulse with hold cells between its stages.

Layout
------

The cell is 15.36 um wide, thirty-two sites, and 58.06 um2, which is 1.88 times sg13g2_dlhq_1 (figure sehpl_x1_per_dlhq_1 of `signoff run`). The normal path is at the left, then the C-element with the keeper and its weak feedback, then the filtered path with MP3 and MN3, and the output inverter in two fingers at the right end. D, CLK, CLKB, c2 and mb cross the cell on Metal2. mb runs above CLKB until CLKB ends in the filtered path and then on the CLKB track to the output inverter. The least distance between the diffusion of b1 or c1 and that of b2 or c2 is 4.78 um, from the drain of X1 on c1 to the source and drain of TG2 on b2, measured on the layout script's placement. The spacing bench will measure it from the drawn geometry.

Each signal pin lies where no Metal2 of the cell crosses it, so the router can take a pin on a Metal2 track and leave it up or down on that track. The bars of D, CLK and CLKB are stacked at the left end. Each bar is long enough for two Metal2 pitches of track positions ahead of the Metal2 space to the cell's own via at its right end, so that stacked pins can take different tracks. Q_N is a bar at the right end, right of the mb via of the output inverter.

.. list-table:: Pin bars, Metal1, 0.21 um high
   :header-rows: 1

   * - pin
     - x (um)
     - y centre (um)
   * - D
     - 0.245 to 1.730
     - 1.120
   * - CLK
     - 0.245 to 1.730
     - 1.535
   * - CLKB
     - 0.245 to 1.730
     - 2.440
   * - Q_N
     - 14.405 to 15.115
     - 1.125

vettedlatch.layout.access reaches every pin at all seven offsets with one via each. The router's own pin access on the test array of the routed block chapter is the judge of all pins together.

`signoff run` passes drc, lvs, pex, lef, original and abutment for this cell.
