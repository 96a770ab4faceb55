# Flow notes

These notes cover the health test's run through the stock OpenROAD flow (flow/run_flow.py, bench flow). Each entry gives what was seen, its cause and what was done.

1. The first run of the report step warned that `check_antennas -report_violating_nets` is deprecated in this OpenROAD build. The flag was dropped, and the command's return value (the count of violating nets) is read instead.
2. The flow's OpenRCX rules for ihp-sg13g2 are nominal, so the report reads the same SPEF at the slow and fast corners. The 5 % early and late derate on cells and nets in the SDC is the only wire margin, and no RC corner is applied.
3. Port delays are set with at_mean_arrival from the sign-off tool's SDC helper. Before the tree exists they count from the ideal clock, so timing repair is skipped in the flow's own CTS step (SKIP_CTS_REPAIR_TIMING = 1) and run in POST_CTS_TCL after the SDC has been read again with the tree built. The flow unsets SDC_FILE by then, so the path is passed as HEALTH_SDC.
4. The figure `violations` is the sum of the detailed router's DRC count, the antenna violating nets after routing, and the max slew, capacitance and fanout violations at both corners. Each part is also printed on its own.
