Logic flow
==========

The calibration logic ``ebedge_cal`` is synthesised, placed and routed by the kit's stock
OpenROAD flow (OpenROAD-flow-scripts under ``$FLOW_HOME``, platform sky130hd). ``flow/run.sh``
runs the flow's ``finish`` target with ``flow/config.mk`` in a build folder, ``build/flow`` for
``make flow``. The ``flow`` bench of ``signoff/ebedge.toml`` runs the same script in its own run
folder and reads the figures from the flow's own reports (``python3 -m ebedge.flow``). The flow
writes nothing into the source tree or under ``$FLOW_HOME``, and its output is never committed.
The flow's LVS target is not used, because it fails as installed, so no check judges the logic's
layout beyond the router's own violation count.

Settings
--------

==========================  =====================================  ==============================================================
Setting                     Value                                  Reason
==========================  =====================================  ==============================================================
``SYNTH_HDL_FRONTEND``      ``slang``                              The RTL is SystemVerilog (enumerated type, packed arrays),
                                                                   which Yosys reads with its built-in slang front end.
``CORNERS``                 ``slow fast``                          Timing is repaired and reported at both Liberty corners, not
                                                                   at the typical one alone.
``SLOW_LIB_FILES``          ``sky130_fd_sc_hd__ss_100C_1v60.lib``  The kit's slow corner.
``FAST_LIB_FILES``          ``sky130_fd_sc_hd__ff_n40C_1v95.lib``  The kit's fast corner.
``CORE_UTILIZATION``        65 %                                   The smallest core that routes in few router passes.
``PLACE_DENSITY``           0.75                                   The global placer's target density must exceed the
                                                                   utilization, and 0.10 above it served in every trial.
``SKIP_CTS_REPAIR_TIMING``  1                                      The flow's own repair after the clock tree is replaced by the
                                                                   step below.
``POST_CTS_TCL``            ``flow/post_cts.tcl``                  Reads the SDC again once the tree is built, then repairs setup
                                                                   and hold and legalises the placement.
``EBEDGE_SDC``              ``flow/ebedge_cal.sdc``                The SDC's path for that step, where the flow has already
                                                                   cleared ``SDC_FILE``.
``SETUP_SLACK_MARGIN``      0.1 ns                                 Repair aims past zero, to cover the change from the placement
                                                                   estimate to the extracted routing.
``HOLD_SLACK_MARGIN``       0.1 ns                                 As for setup.
``PRE_DETAIL_PLACE_TCL``    ``flow/padding.tcl``                   A ``conb_1`` tie cell beside some cells breaks the kit's npc.2
                                                                   rule, so it keeps one free site on each side at every
                                                                   legalisation.
``PRE_CTS_TCL``             ``flow/padding.tcl``                   The same, before the legalisation after clock tree synthesis.
``PRE_GLOBAL_ROUTE_TCL``    ``flow/padding.tcl``                   The same, before the legalisations of the repair after global
                                                                   routing.
``POST_FINAL_REPORT_TCL``   ``flow/corners.tcl``                   Writes the worst setup and hold slack of each corner on the
                                                                   extracted routing to ``6_corners.rpt``.
``NUM_CORES``               1                                      Set by ``flow/run.sh``.
==========================  =====================================  ==============================================================

The synthesis and placement stages use the flow's defaults otherwise. Core utilization was tried
at four values in flow runs on revision 13b69bf, with the utilization and density given on the
make command line. Every one routed with no violation and positive slack:

===========  ==========  ==================  =================
Utilization  Core area   Worst setup slack   Worst hold slack
===========  ==========  ==================  =================
40 %         6,907 um2   0.541 ns            0.088 ns
55 %         5,075 um2   0.558 ns            0.110 ns
65 %         4,144 um2   0.567 ns            0.117 ns
75 %         3,689 um2   0.469 ns            0.095 ns
===========  ==========  ==================  =================

At 75 % the detailed router needed five passes against four at 65 %, so 65 % was kept.

Constraints
-----------

Port delays count from the mean clock arrival at the registers, through ``at_mean_arrival``
of the sign-off command's SDC procedures (``signoff help timing``). Before the tree is built they
refer to the clock itself. After it they refer to a register clock pin near the mean arrival,
which is why the SDC is read again in the step after clock tree synthesis.

=======================================  ==============================================================
Constraint                               Value
=======================================  ==============================================================
Clock ``clk``                            10 ns
Clock uncertainty                        0.2 ns for setup, 0.05 ns for hold
Derate                                   0.95 early and 1.05 late, on cells and on nets
Inputs other than ``clk``                driven by ``sky130_fd_sc_hd__buf_2``
Outputs                                  10 fF load
``recal``, ``host_clear``                input delay 0.5 ns (min) to 3.0 ns (max)
Every output                             output delay 0 ns (min) to 3.0 ns (max)
``rst_n``, ``flag_n``, ``flag_p``        input delay 0 ns, at most 10 ns to the first register without
                                         clock latency, no hold check
=======================================  ==============================================================

The host pins are taken as driven and sampled by registers on ``clk`` outside the block, with
30 % of the period on each side. The code and clear outputs get the same budget, although the
sensors only need the code settled by the clear 18.5 cycles later. The clears are launched on
the falling edge, so their paths have half a period and set the worst setup slack.

The sensor flags are set by the sensors' latches at any time, and ``rst_n`` comes from the
host's reset. All three land on the first register of a two-flop synchroniser (``flag_meta``
and ``reset_pipe``), so their edges have no fixed relation to ``clk``. Their delay is bounded to
one period with ``set_max_delay -ignore_clock_latency`` so that a flag is never late by more
than a cycle, and their hold check is removed with ``set_false_path -hold``, since it has no
meaning for an asynchronous edge. The synchronised reset ``reset_local_n`` is an ordinary
register output and keeps its recovery and removal checks against ``clk``.

Results
-------

The figures come from the routed layout, with the flow's own extraction (OpenRCX) and the kit's
slow and fast Liberty, in ``signoff sim signoff/ebedge.toml flow --out build/sim_flow`` on
revision 9541d15.

=======================  ========  ========  ================================
Figure                   slow      fast      Worst path endpoint
=======================  ========  ========  ================================
Setup slack              0.567 ns  1.391 ns  ``clr_n`` (both corners)
Hold slack               0.338 ns  0.117 ns  removal at a register's ``RESET_B``
=======================  ========  ========  ================================

=======================================  =================
Figure                                   Value
=======================================  =================
Router violations after the last pass    0
Core area                                4,144 um2
Die area                                 4,721 um2
Logic cells                              307
Wire length                              5,763 um
Wall time on one core                    3 min 0 s
=======================================  =================

The 307 logic cells are 61 registers, 196 gates, 5 inverters, 29 buffers added by timing repair
and 16 clock tree cells (11 buffers and 5 inverters). Tap and fill cells are not counted. This
is about twice the architecture's estimate of 150 cells. After timing repair the standard cells,
taps included, cover 81 % of the core. Of the wall time, detailed routing takes 97 s and global
routing 38 s, on a machine shared with other runs.

The flow's KLayout DRC deck, which the bench does not run, finds no error in the merged GDS of the
same run (``make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=RUN_FOLDER drc``, with the
bench's run folder, in 11 s).
