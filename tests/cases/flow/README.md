# Flow report cases

Inputs of tests/test_flow_report.py, cut by hand from one run of `bash benches/flow.sh`
(ORFS on ihp-sg13g2, OR_SEED 7) and then edited where a case needs a fault.

| File | Source | Edit |
|---|---|---|
| route_clean.json | logs/.../5_2_route.json | seven of its keys kept |
| route_drc.json | the same | DRC count set to 3 at the last iteration |
| route_check_clean.rpt | reports/.../6_route_check.rpt | none |
| route_check_faults.rpt | the same | one antenna net and two unrouted nets written in, in the tools' own message formats |
| sta_slow.rpt | reports/.../6_sta_slow.rpt | only the first path and the worst-slack lines kept |
| sta_fast.rpt | reports/.../6_sta_fast.rpt | only the hold path's tail and the worst-slack lines kept |

The tests write their other faults (a negative slack, swapped corners, INF, a missing line) into copies.
