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
