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
    logic [1:0] auto_sync;
    logic auto_on;
    logic [7:0] count;
    logic feedback;
    logic wrap;
    logic toggle;
    logic select;
    logic phase_n;

    // Stop the clock in power-down
    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(CLK), .GATE(EN), .GCLK(gated_clock));

    // Synchronise AUTO
    always_ff @(posedge gated_clock or negedge EN)
        if (!EN)
            auto_sync <= 2'b00;
        else
            auto_sync <= {auto_sync[0], AUTO};

    assign auto_on = auto_sync[1];

    // Count 256 cycles in a shift register, held at zero while AUTO is off
    // The feedback gives a de Bruijn sequence, which passes every 8-bit state once, zero included. The count
    // shifts on the falling edge, so auto_on releases its reset half a period away from the edges it samples.
    assign feedback = count[7] ^ (count[0] | count[4] | ~(count[1] | count[2] | count[3] | count[5] | count[6]));

    always_ff @(negedge gated_clock or negedge auto_on)
        if (!auto_on)
            count <= 8'd0;
        else
            count <= {count[6:0], feedback};

    // Toggle the state register each time the count returns to zero
    // auto_on clears it through D rather than its reset, because both move on the rising edge. It is
    // clear whenever AUTO is taken, so STATE starts at 0.
    assign wrap = count == 8'd0;

    always_ff @(posedge gated_clock or negedge EN)
        if (!EN)
            toggle <= 1'b0;
        else
            toggle <= auto_on & (toggle ^ wrap);

    // Take CHOP whenever the AUTO pin is low, so that STATE needs no clock then
    assign select = AUTO & auto_on;
    assign phase_n = ~(select ? toggle : CHOP);

    // Drive each output from its own inverter
    sky130_fd_sc_hd__inv_2 state_driver (.A(phase_n), .Y(STATE));
    sky130_fd_sc_hd__inv_2 chopstate_driver (.A(phase_n), .Y(CHOPSTATE));

endmodule
