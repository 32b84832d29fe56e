## Notes

The libraries committed at 38656fe were built without the kit's ngspice start-up
file, and these are built with it (`ngbehavior=hsa` and `ng_nomodcheck`). On the
breakpoints that both grids hold, fast-cold outputs move by up to 3.2%, slow-hot by
up to 1.0% and signoff-typical by at most 0.12%. No capacitance moves by more than
0.01%. The largest slow-hot move (clkinvkapwr_8 A to Y at 5 ns and 0.5 fF, cell_rise
275.21 ps to 277.94 ps, cell_fall 119.22 ps to 118.02 ps) was run once more at the
same time step with an empty start-up file, and gave 275.21 ps and 119.21 ps, so
the start-up file accounts for it.

The first landing's largest signoff arcs item was fast-cold inputiso1p_1 A to X
rise_transition at 23.05 ps slew and 10.44 fF, a grid point. The table gave
106.76 ps and signoff's ngspice run 104.2 ps, 0.49 of the tolerance, and the gap
was put down to signoff's time step. With the start-up file the table gives
103.92 ps at the same point and signoff still 104.2 ps (0.05 of the tolerance),
so the gap came from the start-up file, which signoff's runs set and the first
landing's did not.
