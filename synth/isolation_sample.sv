// Isolation sample design

module isolation_sample (
    input  logic data,
    input  logic side,
    input  logic sleep,
    input  logic sleep_b,
    output logic data_n,
    output logic side_buffered,
    output logic clamped_low,
    output logic clamped_high,
    output logic held
);

    assign data_n = ~data;
    assign side_buffered = side;
    assign clamped_low = data & ~sleep;
    assign clamped_high = data | sleep;

    // Hold side while sleep_b is low
    always_latch
        if (sleep_b)
            held = side;

endmodule
