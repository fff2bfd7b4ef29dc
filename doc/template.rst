Row template
============

Design
------

Every cell is drawn on one row template, so that any junction with a kit cell looks like a junction between two kit cells. The values were read from sg13g2_inv_1 of the kit and are fixed in vettedlatch/layout/template.py. The test tests/test_template.py compares a bare template cell with sg13g2_inv_1 read from the kit's GDS, layer by layer.

.. list-table:: Template features, in um
   :header-rows: 1

   * - feature
     - layer
     - value
   * - height and site
     - prBoundary 189/4
     - 3.78 high, width a multiple of 0.48, origin at the lower left
   * - VSS and VDD rails
     - Metal1 8/0, pin 8/2, label 8/25
     - y from -0.22 to 0.22 and from 3.56 to 4.00, full width
   * - substrate tie
     - Activ 1/0 in pSD 14/0
     - Activ y from -0.15 to 0.15, pSD y from -0.18 to 0.18 and x from -0.07 to the width plus 0.07
   * - well tie
     - Activ 1/0 in NWell, no pSD
     - y from 3.63 to 3.93, full width
   * - tie contacts
     - Cont 6/0
     - one under each rail in every site, centred 0.24 from the site's left edge
   * - NWell
     - 31/0
     - y from 1.75 to 4.17, x from -0.24 to the width plus 0.24
   * - PMOS implant
     - pSD 14/0
     - y from 1.76 to 3.60, x from -0.07 to the width plus 0.07

The wells and the substrate are tied by the tap diffusion under each rail, as in the kit's cells, so no tap cell is needed.

Devices and rules
-----------------

Devices are drawn as diffusion strips with shared source and drain nodes by vettedlatch/layout/devices.py. The generator reads every rule value at run time from the kit's DRC tech file, rule_decks/sg13g2_tech_default.json under the kit's KLayout tech folder, and retypes none. It refuses a cell width that is not a whole number of sites and a device narrower than one contact with its Activ enclosure.

Device diffusion keeps 0.12 um from the cell's side edges. Internal wiring stays on Metal1, and on Metal2 only away from the side edges.

Magic reads two cuts at exactly the least spacing as one contact array, so two Via1 cuts of different nets at 0.22 um are shorted in the extraction that lvs runs, although the kit's DRC deck passes them. Cuts of different nets are kept one grid step further apart.

Pins
----

Signal pins are Metal1 bars with a pin shape and a label. A bar is as high as the router's Via1 pad across the track, and at least one Metal2 track pitch plus that pad long along it.

.. list-table:: Pin bars
   :header-rows: 1

   * - quantity
     - value
     - source
   * - height
     - 0.21 um
     - V1_a plus twice V1_c of the kit's rules
   * - least length
     - 0.71 um
     - the platform's Metal2 pitch of 0.42 um plus V1_a plus twice V1_c1
   * - track offsets
     - 7
     - the 0.48 um site against the 0.42 um Metal2 pitch

The module vettedlatch.layout.access places the router's via on every Metal2 track over each pin at each of the seven offsets, and counts an offset as reached where the via's Metal1 pad keeps the Metal1 space from every other net and its Metal2 pad keeps the Metal2 space from the cell's own Metal2. This is a geometric measure of the drawn cell. The router's own pin-access run on a test array is the proof, and it is not built yet (pending row library:block:pin_access_array).
