ve_pulsegen_x1
==============

ve_pulsegen_x1 makes the write pulse of the pulsed latches. After every edge of CK, rising and falling, it drives CLK high and CLKB low for a fixed width. Its rated load is the CLK and CLKB pins of sixteen ve_sehpl_x1 behind the wire of the routed block, so its output stages are of the x4 class.

Circuit
-------

CK and a delayed copy ckd meet in an AOI22 gate that gives xn, the XNOR of CK and ckd. The copy passes three inverters of 0.55 um length (n1, n2, ckdb) and one of least length (ckd), and ckb is CK through one more inverter. After either CK edge, CK and ckd differ until the edge has passed the delay chain, so xn is low for the delay of the chain. The predriver inverts xn into x, the pulse.

CLK and CLKB are made from x by two paths of one gate delay each, so that they cross together at every latch. The CLK path is the inverter MPS, MNS and the output stage MPO1, MNO1. The CLKB path is the always-on transmission gate MPT, MNT and the output stage MPO2, MNO2. The two output stages are alike, and the transmission gate is sized so that its delay into MPO2 and MNO2 matches the inverter's into MPO1 and MNO1 at both edges of the pulse.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - role
     - NMOS W (um)
     - PMOS W (um)
   * - MNA, MPA
     - CK to ckb
     - 0.30
     - 0.45
   * - MND1 to MND3, MPD1 to MPD3
     - delay chain CK to n1, n2 and ckdb, 0.55 um long
     - 0.30
     - 0.60
   * - MND4, MPD4
     - ckdb to ckd
     - 0.30
     - 0.45
   * - MNX1 to MNX4, MPX1 to MPX4
     - AOI22, xn = XNOR of CK and ckd
     - 0.60
     - 1.00
   * - MNR, MPR
     - predriver, xn to x
     - 1.20
     - 2.00
   * - MNS, MPS
     - CLK path, x to xb
     - 1.30
     - 2.08
   * - MNT, MPT
     - CLKB path, x to xt, gates tied on
     - 1.04
     - 2.34
   * - MNO1, MPO1
     - CLK output stage
     - 5.44
     - 9.60
   * - MNO2, MPO2
     - CLKB output stage
     - 5.44
     - 9.60

The sizes are recorded in the schematic cells/ve_pulsegen_x1/ve_pulsegen_x1.sch. They were chosen from ngspice runs at tt and ss into the pulse bench's RC ladder, first of the schematic and then of the extracted cell, which are not kept in the project. On the first extracted layout, with output stages of 6.0 um PMOS and 3.4 um NMOS, the extracted latches' pulse pins of 6.5 fF made the far-end slew 367 ps at ss, over the latches' max_transition of 0.3 ns, and the far-end pulse at tt was narrower than the least write pulse at that slew. The output stages and the two paths into them were then widened by 1.6 and 1.3 times, and the delay chain lengthened. The pulse bench on the extracted netlist, below, gives the figures of the cell as it stands.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CK
     - input
     - clock, both edges start a pulse
   * - CLK
     - output
     - high pulse after every CK edge
   * - CLKB
     - output
     - low pulse after every CK edge, the complement of CLK
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Timing
------

The Liberty files hold, for each output, a positive_unate and a negative_unate arc from CK, on CK slews of 18.6 to 640.8 ps and loads of 1 fF to 0.3 pF, so that each CK edge opens and closes its own pulse. The pulse on CLK opens at its rise and closes at its fall, and the pulse on CLKB opens at its fall and closes at its rise. The positive_unate arc holds the output edges after the CK edge of the same sense, and the negative_unate arc those after the other. The table gives the first index point, a CK slew of 18.6 ps and 1 fF on each output, after each CK edge.

.. list-table:: ve_pulsegen_x1 from `make liberty` of 2026-12-20
   :header-rows: 1

   * - figure
     - tt, after a rising CK
     - tt, after a falling CK
     - ss, after a rising CK
     - ss, after a falling CK
   * - CK to CLK rise and fall (ps)
     - 232.0, 762.8
     - 268.3, 897.4
     - 374.1, 1247.7
     - 428.7, 1436.0
   * - CK to CLKB fall and rise (ps)
     - 216.7, 737.9
     - 253.2, 872.6
     - 347.2, 1213.5
     - 402.1, 1402.0
   * - energy of the CK edge (fJ)
     - 170.8
     - 186.6
     - 133.7
     - 146.0

The pulse after a falling CK edge is about 100 ps wider at tt, because the PMOS of the long delay inverters is weaker than their NMOS. The capacitance of CK is 9.45 fF at tt and 8.44 fF at ss, and the mean leakage is 1.63 nW at tt and 8.38 nW at ss, most of it in the output stages. The Liberty file states the pulse_width_after_rise and pulse_width_after_fall of each output, the closing less the opening delay after each CK edge at the first index point. On CLK they are 530.8 and 629.1 ps at tt and 873.6 and 1007.3 ps at ss. The Verilog model makes a pulse of the tt width of each CK edge, and its edge paths open and close the pulse on the delays of that CK edge.

A block times each pulse with a generated clock of its own on CLK, one on the rising and one on the falling CK edge, as block/hk_regbank/constraint.sdc declares them.

.. code-block:: tcl

   create_generated_clock -name pulse_rise -source [get_ports CK] -edges {1 1 3} -edge_shift {0 0.001 0} [get_pins pulse/CLK]
   create_generated_clock -name pulse_fall -source [get_ports CK] -edges {2 2 4} -edge_shift {0 0.001 0} -add -master_clock CK [get_pins pulse/CLK]

OpenSTA adds the opening arc to the first edge and the closing arc to the second, so the second edge is shifted by 1 ps and not by the width.

`signoff` has no static function to simulate for this cell, so its logic and arcs checks take the pulse bench in place of their own runs, as the cell's [[cell]] entry in signoff/vettedlatch.toml says.

Pulse bench
-----------

The pulse bench, described in the chapter on hardening benches, drives sixteen extracted ve_sehpl_x1 through 550 um of wire on each output. The pulse narrows faster than the write of ve_sehpl_x1 as the temperature falls, and at -40 C it no longer writes every latch of the rated load.

.. list-table:: Pulse bench in the `signoff run` of `make check` of 2026-12-21
   :header-rows: 1

   * - figure
     - tt
     - ss
     - limit
   * - least pulse width over all taps (ps)
     - 506.3
     - 846.8
     -
   * - far-end slew of CLK (ps)
     - 221.0
     - 273.0
     - 300, the max_transition of the latches' pulse pins
   * - least write pulse of ve_sehpl_x1 at that slew (ps)
     - 376.9
     - 553.1
     -
   * - margin_pct (%)
     - 34.3
     - 53.1
     - at least 20
   * - opening skew (ps)
     - 13.2
     - 8.1
     -
   * - closing skew (ps)
     - 21.9
     - 24.1
     -
   * - skew_ps (ps)
     - 21.9
     - 24.1
     - at most 25
   * - writes that stored the new value
     - 32 of 32
     - 32 of 32
     -

The far-end pulse at ss closes about 1.6 ns after its CK edge, so a bench or a block that writes through this cell reads the latches later than that. The closing skew at ss is within 0.9 ps of its limit. It depends on the value that the latches write, with CLK closing late after a rising CK edge and early after a falling one at the far taps, because ve_sehpl_x1's own nodes that swing at the closing edge couple into its pulse pins. When ve_sehpl_x1 gained its guard gates, its mb ran on the Metal2 track beside CLKB and took the closing skew to 28.0 ps at tt and 33.4 ps at ss, and the cell was redrawn with CLKB under the VDD rail.

Layout
------

The cell is 21.12 um wide, 44 sites, and 79.83 um2. From the left it holds the delay chain in two strips, the AOI22, the CK inverter, the CLK output stage, the inverter MPS, MNS with the predriver in one strip, the transmission gate, and the CLKB output stage. The two output stages are mirror images, each of eight fingers of 1.20 um PMOS and 0.68 um NMOS on one poly bar, with the pin bar across its four output straps. A PMOS finger cannot be wider in this row, because the NWell enclosure keeps the PMOS diffusion at least 0.31 um above the well's lower edge at 1.75 um. The predriver, the CLK path inverter and the transmission gate are two fingers each. xb and xt run on Metal2, 1.56 um and 2.04 um between via centres, because the transmission gate has a strip of its own. The gates of the transmission gate reach VDD and VSS on poly bars to the neighbouring supply straps.

`signoff run` passes drc, lvs, pex, lef, original and abutment for this cell.
