// Timed path through the six written cells

module chain (in, out);
  input in;
  output out;

  wire n1, n2, n3, n4, n5;

  // The latch is placed last. OpenSTA takes a latch's output slew from its
  // enable arc, which the tied SLEEP_B disables. With the latch inside the
  // chain, the cell after it was given a zero slew and a zero delay.

  sky130_fd_sc_hd__lpflow_inputiso1p_1 iso (.A(in), .SLEEP(1'b0), .X(n1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 isobuf (.A(n1), .SLEEP(1'b0), .X(n2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 buffer (.A(n2), .X(n3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 inverter (.A(n3), .Y(n4));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 shifter (.A(n4), .X(n5));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 latch (.D(n5), .SLEEP_B(1'b1), .Q(out));
endmodule
