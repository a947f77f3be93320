Sequencer through the stock OpenROAD flow
=========================================

The sequencer (``rtl/khabit_sequencer.sv``, module ``khabit_sequencer``) goes through the kit's
own OpenROAD flow (ORFS at ``$FLOW_HOME``, platform ihp-sg13g2) unchanged. The flow runs out of
tree: ``flow/`` holds only the design's configuration, its SDC and three small Tcl hooks, and
nothing from ORFS is copied into the repository.

- ``flow/config.mk``: the ORFS design configuration
- ``flow/khabit_sequencer.sdc``: the clock, derates, drivers, loads and I/O budgets
- ``flow/post_cts.tcl``: after the clock tree, reads the SDC again and repairs timing
- ``flow/make_tracks.tcl``, ``flow/fastroute.tcl``: routing tracks and global-route settings
- ``flow/run_flow.py``: runs the flow and prints the three figures

``make flow`` runs it by hand in ``build/flow``; the ``flow`` bench in ``signoff/khabit.toml``
runs it in its own folder (``$SIGNOFF_DIR``). Each run starts from synthesis.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Synthesis
     - Yosys with the slang front end (``SYNTH_HDL_FRONTEND = slang``)
   * - Corners
     - ``CORNERS = slow fast``: sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C
   * - Clock
     - ``clk``, 125 ns (8 MHz); uncertainty 0.2 ns setup, 0.05 ns hold
   * - Derate
     - ``set_timing_derate`` 0.95 early and 1.05 late, on cells and nets, clock and data
   * - I/O budgets
     - inputs and outputs 25 ns (20 % of the period) max and 0 ns min, against the built tree's
       mean clock arrival (``at_mean_arrival`` from ``/opt/signoff/sdc.tcl``); ``rst_n`` takes
       the same budget, so recovery and removal are timed
   * - Drive and load
     - inputs driven by sg13g2_buf_4; outputs load 10 fF; max fanout 8
   * - Floorplan
     - ``CORE_UTILIZATION = 35``, square; die 204 x 204 um, core 168 x 166 um (ring margin 17.5 um)
   * - Placement
     - ``PLACE_DENSITY = 0.45``, one site of padding each side of every cell
   * - Timing repair
     - ``SETUP_SLACK_MARGIN = 0.5``, ``HOLD_SLACK_MARGIN = 0.1`` ns
   * - Clock tree
     - ``CTS_CLUSTER_SIZE = 8``, ``CTS_CLUSTER_DIAMETER = 50``, ``CTS_BUF_DISTANCE = 100``;
       ``SKIP_CTS_REPAIR_TIMING = 1`` with the repair in ``POST_CTS_TCL`` after the SDC is read
       again with ``::clock_tree_built`` set
   * - Routing
     - Metal2 to Metal5; tracks 0.48 um in x and 0.42 um in y on Metal1 to Metal5; global-route
       layer adjustment 0.3
   * - Fill
     - ``FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2`` (no decaps)
   * - Threads
     - ``NUM_CORES = 2``

Figures
-------

From the flow bench of the CI run at commit 0d57d2c.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Where the flow reports it
   * - ``flow.setup_slack_ns``
     - 96.96 ns
     - >= 0
     - ``finish__timing__setup__ws`` (``logs/.../6_report.json``) and ``worst slack max`` in
       ``reports/.../6_finish.rpt``; slow corner, path ``start`` to ``dac[5]``
   * - ``flow.hold_slack_ns``
     - 0.098 ns
     - >= 0
     - ``finish__timing__hold__ws`` and the least min-delay slack in ``6_finish.rpt``; fast
       corner, ``dvalid`` register to the ``dvalid`` output
   * - ``flow.route_violations``
     - 0
     - 0
     - ``detailedroute__route__drc_errors`` (``logs/.../5_2_route.json``) and the last
       ``Number of violations`` line of ``5_2_route.log`` (168, 38, 44, then 0 in the fourth pass)

The final timing is the flow's own, at its finish step: RCX extraction with the platform's rules,
both Liberty corners in one session, the SDC with its derates. For the sequencer before the
normal-mode reset change (flow slacks 97.09 and 0.10 ns), a separate OpenSTA session on ``6_final.odb``, ``6_final.sdc`` and ``6_final.spef`` gave
the same worst slacks corner by corner (setup 97.09 ns slow, 98.72 ns fast; hold 0.32 ns slow, 0.10 ns fast); without the derates
the worst would be 97.26 ns and 0.11 ns. The setup slack is large because the logic paths are 2 to 3
ns against a 125 ns period less the 25 ns port budgets. The hold slack is small because the min
budgets are 0 ns: the worst path is the ``dvalid`` register's own clock-to-output at the fast
corner, against the tree's mean arrival.

The block has 80 registers and 822 cell instances (11,391 um2 of cells, 41 % of the core, no
antenna violations). ``run_flow.py`` exits non-zero, with no figure, when the flow fails, when a
report, log or metric is missing or unparsed, when the two sources of a figure disagree, when
the final report did not read both corners' Liberty, or when the final SDC lacks the derates.

The run
-------

``signoff sim signoff/khabit.toml flow`` at commit 00c99b9 (run folder
``build/signoff/khabit.sim.flow/spec/flow/tt``): rows flow_setup, flow_hold and flow_route met.
It took 3 min 55 s and 5.6 CPU minutes (user and system, all stages); detailed routing is about
110 s of it. An earlier run with the same settings in another folder gave the same three
figures.
