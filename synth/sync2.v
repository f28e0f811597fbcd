// Two-stage synchronizer
module oxsyncsheet_sync2_rtl (
    input  wire clk,
    input  wire async_in,
    output wire sync_out
);

    reg meta;
    reg stable;

    always @(posedge clk)
        meta <= async_in;

    always @(posedge clk)
        stable <= meta;

    assign sync_out = stable;

endmodule
