// beadriver control logic

module control (
    input  logic CLK,
    input  logic EN,
    input  logic AUTO,
    input  logic CHOP,
    output logic STATE,
    output logic CHOPSTATE
);

    logic gated_clock;
    logic [1:0] release_sync;
    logic reset_n;
    logic [1:0] auto_sync;
    logic auto_on;
    logic [7:0] count;
    logic toggle;
    logic select;
    logic phase;

    // Stop the clock in power-down
    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(CLK), .GATE(EN), .GCLK(gated_clock));

    // Release the reset on the gated clock
    always_ff @(posedge gated_clock or negedge EN)
        if (!EN)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // Synchronise AUTO
    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n)
            auto_sync <= 2'b00;
        else
            auto_sync <= {auto_sync[0], AUTO};

    assign auto_on = auto_sync[1];

    // Count 256 cycles and toggle the state register at each wrap
    // Both are cleared while AUTO is off, so STATE starts at 0 when AUTO is taken.
    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n)
            {toggle, count} <= 9'd0;
        else if (!auto_on)
            {toggle, count} <= 9'd0;
        else
            {toggle, count} <= {toggle, count} + 9'd1;

    // Take CHOP whenever the AUTO pin is low, so that STATE needs no clock then
    assign select = AUTO & auto_on;
    assign phase = select ? toggle : CHOP;

    // Drive each output from its own buffer
    sky130_fd_sc_hd__buf_2 state_driver (.A(phase), .X(STATE));
    sky130_fd_sc_hd__buf_2 chopstate_driver (.A(phase), .X(CHOPSTATE));

endmodule
