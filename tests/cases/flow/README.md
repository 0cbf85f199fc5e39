# Flow report cases

Inputs of tests/test_flowbench.py.

Copied from `signoff sim` of the flow bench with the committed flow/
(setup 10.0467 ns, hold 0.0890 ns, 98.573 uW): corners_known.rpt,
power_known.rpt, annotation_known.rpt, route_clean.log (the route log's
DRT-0195/0199 lines) and route_drc_clean.rpt (empty: no violation).

Copied from a run of the flow bench with the power window stated in
tb/pw_corr_window.svh (27.780 uW; its work folder's power/): gate_window.log
(the gate-level run's log, the wrapper's path made relative) and
power_openroad.log (OpenROAD's power log).

route_drc_3.rpt: the first three violations of a run of the first cut of
flow/ (default clock buffers) stopped after the second detailed-routing
iteration (DETAILED_ROUTE_END_ITERATION=1, 50 violations). route_3.log: that
run's first iteration lines, then a third iteration ending at 3 violations,
written here.

drc_two_markers.lyrdb: the kit's KLayout deck (table metal1) on a GDS
written here with one 0.10 um wide and one 0.10 um spaced Metal1 shape.
drc_clean.lyrdb: the clean run's report cut to two rule categories.

Written here, the power window: window_known.svh (8 frames at 24 us),
window_missing.svh, window_twice.svh, window_real.svh; vcd_window.vcd (the
gate-level VCD's shape, cut to three pins, with that run's first and last
time stamps), vcd_ns.vcd (1 ns time stamps), vcd_marker_early.vcd,
vcd_no_marker.vcd, vcd_time_back.vcd, vcd_dumpoff.vcd, vcd_truncated.vcd;
gate_window_drifted.log (404 neighbour frames in the window),
gate_window_old.log (the former window line), power_openroad_period.log (a
VCD clock period warning).

Written here: corners_slow_worse.rpt, corners_fast_worse.rpt,
corners_negative.rpt, corners_garbled.rpt (a "(MET)" after a slack),
corners_no_fast_hold.rpt, drc_truncated.lyrdb, power_garbled.rpt,
annotation_partial.rpt, annotation_other_source.rpt, gate_window_failed.log,
gate_unparsed.log, route_drc_garbled.rpt.
