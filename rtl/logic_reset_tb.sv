// Wake sequencer from unknown state: outputs that are unknown once pd has been asserted
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam time Period = 100ns;
    localparam time SimulationLimit = 50us;

    // The netlist's cells have 100 ps delays, so a sample waits 1 ns for the outputs to settle after pd
    // and after a clock edge. Output changes are sampled 1 ps later, once for all changes in a time step.
    localparam time Settle = 1ns;

    logic clk = 1'b0;
    logic pd;
    logic row_rst;
    logic [1:0] gsel;
    logic en, rst, clamp, g4, g2, ready;

    wake_sequencer dut (
        .clk(clk),
        .pd(pd),
        .row_rst(row_rst),
        .gsel(gsel),
        .en(en),
        .rst(rst),
        .clamp(clamp),
        .g4(g4),
        .g2(g2),
        .ready(ready)
    );

    always #(Period / 2) clk = ~clk;

    // Unknown outputs
    // A wrong but known output stops the run, so that a zero count always covers a whole wake and read.
    bit armed = 1'b0;
    int samples = 0;
    int unknown = 0;

    task automatic sample(input string where);
        if (!armed)
            return;
        samples++;
        if ($isunknown(en) || $isunknown(rst) || $isunknown(clamp) || $isunknown(g4) || $isunknown(g2)
            || $isunknown(ready)) begin
            unknown++;
            $display("UNKNOWN %0t: %s (en=%b clamp=%b rst=%b g4=%b g2=%b ready=%b)", $time, where, en, clamp, rst,
                     g4, g2, ready);
        end
    endtask

    always @(en or rst or clamp or g4 or g2 or ready) #1ps sample("output change");
    always @(clk) #(Settle) sample("clock edge");

    // row_rst and gsel start unknown. row_rst toggles off the clock's grid until the row reset, and gsel steps
    // through every code, the invalid one too, from pd on.
    bit toggling = 1'b1;

    initial begin
        #130ns;
        while (toggling) begin
            #87ns;
            if (toggling)
                row_rst = (row_rst === 1'b1) ? 1'b0 : 1'b1;
        end
    end

    initial begin
        wait (pd === 1'b1);
        gsel = 2'b00;
        while (toggling) begin
            #131ns;
            if (toggling)
                gsel = gsel + 2'b01;
        end
    end

    initial begin
        // Clock running, flops and inputs unknown
        #337ns pd = 1'b1;
        #(Settle) armed = 1'b1;
        sample("after pd");

        // Sleep, wake, then a row reset and a read
        #2us pd = 1'b0;
        #3us;
        if (ready === 1'b0)
            $fatal(1, "logic_reset_tb: not ready 3 us after the release");

        // The toggles can be high at two successive edges and start a row reset, which is over within 2 us.
        // The pulse then starts 25 ns before a rising edge.
        toggling = 1'b0;
        row_rst = 1'b0;
        gsel = 2'b01;
        #1987ns row_rst = 1'b1;
        #200ns row_rst = 1'b0;
        #1us;
        if (rst !== 1'b1)
            $fatal(1, "logic_reset_tb: rst not held 1 us after a 0.2 us row_rst pulse");
        #4us;
        if (rst === 1'b1)
            $fatal(1, "logic_reset_tb: rst still high 5 us after row_rst fell");
        if (g4 !== 1'b1 || g2 !== 1'b0)
            $fatal(1, "logic_reset_tb: g4=%b g2=%b after a row reset at gain 4", g4, g2);

        // Back to sleep
        pd = 1'b1;
        #2us;
        if (en === 1'b1 || clamp === 1'b0 || rst === 1'b0 || ready === 1'b1 || g4 === 1'b1 || g2 === 1'b1)
            $fatal(1, "logic_reset_tb: not asleep 2 us after pd");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    initial begin
        #(SimulationLimit);
        $fatal(1, "logic_reset_tb: still running at %0t", $time);
    end

endmodule
