Design review
=============

The library was planned in one review round before any design work, and the
rows below keep what it found. Rows 1 to 11 come from that round. Later rows
come from reviews of plan changes made while the cells were built. The last
column says which test or run covers each row today and which coverage is
still pending (see ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The skew yield was held at both typical corners, but each cell is
       balanced at one supply. An inverter at P/N 2.75 measured 0.4% skew at
       3.3 V and 20.8% at 5.0 V, so no ratio passes both.
     - high
     - One yield per supply, over the cells aimed at that supply, held only at
       that supply's typical corner. A cell aimed at 5 V is its own cell
       (suffix ``_5v``).
     - Pending: the skew bench and the ``skew_yield_3v3`` and
       ``rise_yield_3v3`` rows come with characterisation.
   * - 2
     - a21oi_1 with unit devices cannot be balanced by one ratio (A1 arc near
       P/N 2.5, B1 arc near 4.5, best worst-arc skew 23% to 28%).
     - high
     - Every device is sized by its series-stack depth: A1 and A2 nfets at
       2 w_n, all three pfets at 2 ratio w_n.
     - Now: ``tests/test_model.py`` checks the stack depths that the function
       table's rule gives the a21oi networks. Pending: a21oi in the table,
       a21oi_1 itself and the skew rows.
   * - 3
     - The tap cell had four supply ports, but its layout ties nwell to VPWR
       and the substrate to VGND, so LVS saw two nets with four labels.
     - high
     - The tap has VPWR and VGND only, with its wells unlabelled.
     - Now: ``signoff`` lvs on ``uctox_hv__tapvpwrvgnd_1`` and
       ``tests/test_model.py``.
   * - 4
     - The wells were left out of the LEF and the technology LEF had no nwell
       layer, so OpenROAD gave no instance a VPB or VNB term and
       ``OBS LAYER nwell`` raised ODB-0176.
     - high
     - VPB on nwell and VNB on pwell as LEF pins inside the prBoundary, with
       the nwell OBS beside them. The technology LEF defines nwell and pwell as
       MASTERSLICE, and the PDN joins the wells to the rails.
     - Now: ``signoff`` lef and lvs, and ``tests/test_nwell_obs.py`` with the
       ``dropped_nwell_obs`` fault. Pending: the technology LEF, the PDN and
       the routed check come with the platform.
   * - 5
     - The solved ratio reached the layout but not the schematic, so the CDL
       pfets were 7% narrower than the drawn ones.
     - high
     - The cell model is the one source of every view, and reads the
       committed sizing record.
     - Now: ``signoff`` lvs (CDL and layout come from one model). Pending: the
       sizing record itself.
   * - 6
     - Builds wrote into the committed ``views/``, so the rebuilt check could
       never fail.
     - high
     - Every step writes into ``build/``; ``make views`` copies
       ``build/views/`` over ``views/``; ``[[rebuilt]]`` compares the two.
     - Now: ``signoff`` rebuilt on the CDL, .mag, LEF and ``paths.md``.
   * - 7
     - CI re-ran the sizing loop, which alternates near a snap midpoint, so a
       recorded round count made rebuilt fail.
     - high
     - ``make size`` is a design step whose record holds only ratio and skew;
       CI runs ``make sizing-check``.
     - Pending: the sizing loop and its check.
   * - 8
     - The reversed-ratio fault drew inv_1's pfet at 0.26 um, below the
       thick-oxide diffusion width and the smallest pfet model bin, so ngspice
       stopped. A yield row alone also cannot tell a slow rise from a slow
       fall.
     - high
     - The patch swaps the committed widths without the loop; the bench
       prints a signed skew and ``rise_yield_pct``.
     - Pending: the ``reversed_ratio`` fault comes with the skew bench.
   * - 9
     - Magic regrows the thick-oxide marker 0.05 um to 0.2 um inside the cell,
       so abutted cells leave gaps under the 0.7 um marker spacing.
     - high
     - The drawn marker, edges on the prBoundary, is kept as Magic's HVI mask
       hints.
     - Now: ``signoff`` drc and abutment. Pending: the routed block.
   * - 10
     - ORFS removes buffers, resizes gates and buffers ports, so the block can
       lose buf_2 or buf_4.
     - medium
     - The block's instances are marked dont_touch before floorplan, and the
       block step fails when a row cell is missing.
     - Pending: the block.
   * - 11
     - The CI budget is narrow: 43 to 52 minutes with characterisation, the
       block and ``signoff run``, and 676 abutment junctions for 13 row cells
       against the 500 of an ordinary run.
     - medium
     - Workers load models once, each stage prints its time, budgets are
       measured under ``taskset -c 0,1``, and only a release run covers every
       abutment pair.
     - Now: stage times in the CI log and the README's budget table.
