## Notes

The libraries committed at ab8fd98 were measured behind straight ramps, and the
capacitance bench ran at 0.1225 ns. These are measured behind the driver edge of
`configs/waveform.toml`, and the bench runs at 0.2 ns. The moves above come from
those two changes alone, because the models, options, netlists and side states are
the same.

The driver edge reaches 50% 0.467 slews after its 20% crossing, against 0.5 for a
ramp, and then takes 2.094 slews more to reach the rail, against 0.833. A cell that
switches late in its input's edge therefore switches later behind it, and the
largest table moves are transitions and delays at slews where the cell switches
during the input's tail: clkinvkapwr_8 A to Y `rise_transition` at slow-hot by +22.26% at
0.224 ns and 67.8 fF, and the small or negative delays of a slow input into a
light load, such as isobufsrc_4 SLEEP to X `cell_fall` at slow-hot, 28.22 ps to
40.98 ps at 5 ns and 0.5 fF.

A slower capacitance edge lets a pin draw more of its Miller charge before its
output crosses, so every rising figure that an output crossing bounds grows
(clkinvkapwr_8 A at slow-hot from 18.13 fF to 18.62 fF). The falling figures move
by at most 2.1%, except the level shifter's A at fast-cold (+3.98%). The Miller
parts, which come from the whole-edge charges, move by at most 2.7%.
