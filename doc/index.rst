vettedlatch reference manual
============================

vettedlatch is a library of single-event-upset and single-event-transient hardened sequential cells for IHP SG13G2. Its cells are one row high, run from 1.2 V and abut the kit's sg13g2_stdcell cells.

.. toctree::
   :maxdepth: 1

   template
   cells/ve_latq_x1
   cells/ve_sehpl_x1
   cells/ve_pulsegen_x1
   characterisation
   hardening
   block
   flow
   design_review

Status
------

ve_latq_x1, ve_sehpl_x1 and ve_pulsegen_x1 are drawn and characterised, the pulse bench and the upset benches of ve_sehpl_x1 and ve_pulsegen_x1 are the hardening benches so far, and the routed block hk_regbank places, routes and times them among the kit's cells. The cells, benches and faults still to be built are the rows of signoff/pending, which CI prints on every run.

The cells are characterised and verified at 25 C and 125 C only (tt at 1.20 V, ss at 1.08 V) and are not for colder use in this release. At -40 C the pulse of ve_pulsegen_x1 at its rated load is too short to write ve_sehpl_x1, at ss and 1.08 V with any CK edge and at tt and 1.2 V with a CK edge of 640.8 ps, so the register fails to store writes there.
