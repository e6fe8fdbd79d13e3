// Self-checking testbench of wake_sequencer
`timescale 1ns / 1ps

module wake_sequencer_tb;

    localparam time Period = 100ns;
    localparam int ClampClocks = 12;
    localparam int ResetClocks = 16;
    localparam int RowClocks = 15;

    logic clk = 1'b0;
    logic clk_run = 1'b1;
    logic pd = 1'b0;
    logic row_rst = 1'b0;
    logic [1:0] gsel = 2'b00;
    logic en, rst, clamp, g4, g2, ready;

    int passed = 0;
    int failed = 0;
    int unknown = 0;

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

    // Clock, which can be parked at either level
    always #(Period / 2) if (clk_run) clk = ~clk;

    // Edge log
    time en_rise, clamp_fall, ready_rise;
    int gated_edges = 0;

    always @(posedge en) en_rise = $time;
    always @(negedge clamp) clamp_fall = $time;
    always @(posedge ready) ready_rise = $time;
    always @(posedge dut.clk_gated) gated_edges++;

    time rst_rise, rst_fall;
    int rst_changes = 0;

    always @(rst) begin
        rst_changes++;
        if (rst === 1'b1)
            rst_rise = $time;
        else if (rst === 1'b0)
            rst_fall = $time;
    end

    // No X once pd has been asserted
    // The sample waits 10 ps so that the rst gate has settled. The reduction
    // XOR stands in for $isunknown, which Icarus 13 gets wrong on a concatenation.
    logic armed = 1'b0;

    always @(clk or en or rst or clamp or g4 or g2 or ready) begin
        #10ps;
        if (armed && (^{en, rst, clamp, g4, g2, ready}) === 1'bx) begin
            if (unknown == 0)
                $display("FAIL %0t: unknown output en=%b rst=%b clamp=%b g4=%b g2=%b ready=%b",
                         $time, en, rst, clamp, g4, g2, ready);
            unknown++;
        end
    end

    // Gain mode log
    // Every change of g4 or g2 is taken at the end of its time step, with its time and rst at the edge before it.
    // A change is legal with pd, or at a rising edge that found rst high and left it high. The log starts
    // once pd has been asserted.
    int mode_changes = 0;
    int mode_illegal = 0;
    int lone_g2 = 0;
    time mode_first, mode_last;
    logic rst_at_edge;

    always @(posedge clk) rst_at_edge = rst;

    always @(g4 or g2) begin
        #0;
        if (armed) begin
            mode_changes++;
            if (mode_changes == 1)
                mode_first = $time;
            mode_last = $time;
            if (g2 === 1'b1 && g4 !== 1'b1) begin
                $display("FAIL %0t: g2 high without g4", $time);
                lone_g2++;
            end
            if (!(pd === 1'b1 || (clk === 1'b1 && rst_at_edge === 1'b1 && rst === 1'b1))) begin
                $display("FAIL %0t: g4=%b g2=%b changed outside a reset (rst=%b before the edge, %b after)",
                         $time, g4, g2, rst_at_edge, rst);
                mode_illegal++;
            end
        end
    end

    task automatic check(input string name, input logic condition);
        if (condition === 1'b1)
            passed++;
        else begin
            failed++;
            $display("FAIL %0t: %s (en=%b clamp=%b rst=%b g4=%b g2=%b ready=%b)",
                     $time, name, en, clamp, rst, g4, g2, ready);
        end
    endtask

    task automatic expect_outputs(input string name, input logic en_want, input logic clamp_want,
                                  input logic rst_want, input logic ready_want);
        check(name, en === en_want && clamp === clamp_want && rst === rst_want
                    && ready === ready_want);
    endtask

    // Asleep, at gain 8
    task automatic expect_asleep(input string name);
        check(name, en === 1'b0 && clamp === 1'b1 && rst === 1'b1 && ready === 1'b0 && g4 === 1'b0
                    && g2 === 1'b0);
    endtask

    task automatic expect_mode(input string name, input logic [1:0] mode);
        check($sformatf("%s: g4=%b g2=%b, %b wanted", name, g4, g2, mode), {g2, g4} === mode);
    endtask

    // Expected outputs n rising edges after the release, en rising on edge first
    task automatic expect_step(input string name, input int n, input int first);
        int k;
        k = n - first;
        if (k < 0)
            expect_outputs(name, 1'b0, 1'b1, 1'b1, 1'b0);
        else if (k < ClampClocks)
            expect_outputs(name, 1'b1, 1'b1, 1'b1, 1'b0);
        else if (k < ResetClocks)
            expect_outputs(name, 1'b1, 1'b0, 1'b1, 1'b0);
        else
            expect_outputs(name, 1'b1, 1'b0, row_rst, 1'b1);
    endtask

    task automatic park_clock(input logic level);
        @(posedge clk or negedge clk);
        while (clk !== level) @(clk);
        clk_run = 1'b0;
    endtask

    task automatic run_clock;
        clk_run = 1'b1;
    endtask

    // Pulse row_rst, starting a delay after a falling clock edge, and check how many clocks rst is then high
    // for. None means that rst must not move at all.
    task automatic row_pulse(input string name, input time delay, input time width, input int clocks);
        @(negedge clk);
        rst_changes = 0;
        #(delay) row_rst = 1'b1;
        #(width) row_rst = 1'b0;
        #(RowClocks * Period + 300ns);
        if (clocks == 0)
            check({name, ": rst never moves"}, rst_changes == 0 && rst === 1'b0);
        else begin
            check({name, ": rst rises and falls once"}, rst_changes == 2 && rst === 1'b0);
            check($sformatf("%s: rst high for %0d clocks, seen %0.2f", name, clocks,
                            real'(rst_fall - rst_rise) / Period),
                  rst_fall - rst_rise == clocks * Period);
            check({name, ": rst moves on rising clock edges"}, rst_rise % Period == Period / 2);
        end
        expect_outputs({name, ": ready"}, 1'b1, 1'b0, 1'b0, 1'b1);
    endtask

    // Row reset with a new gsel
    // gsel is set in the low phase before the first edge that sees row_rst, and the mode must move on the
    // edge after the one that raises rst, in as many steps as given, one clock apart. The pulse lasts 200 ns.
    task automatic mode_pulse(input string name, input logic [1:0] code, input logic [1:0] mode, input int steps);
        @(negedge clk);
        #20ns gsel = code;
        mode_changes = 0;
        row_rst = 1'b1;
        #200ns row_rst = 1'b0;
        #(RowClocks * Period + 300ns);
        expect_mode(name, mode);
        check($sformatf("%s: %0d mode changes, %0d wanted", name, mode_changes, steps), mode_changes == steps);
        if (steps > 0) begin
            check($sformatf("%s: first change at %0t, one period after rst rose at %0t", name, mode_first, rst_rise),
                  mode_first == rst_rise + Period);
            check($sformatf("%s: changes %0t apart, one period per step", name, mode_last - mode_first),
                  mode_last - mode_first == (steps - 1) * Period);
            check({name, ": changes inside the reset"}, mode_last < rst_fall);
        end
        expect_outputs({name, ": ready"}, 1'b1, 1'b0, 1'b0, 1'b1);
    endtask

    // gsel set in the low phase after a number of rising edges of a 200 ns row reset's rst, counted from its rise.
    // The change loads on the next edge up to the last edge of the reset, and never on the edge that ends it.
    task automatic late_mode_change(input string name, input int edges, input logic [1:0] code,
                                    input logic [1:0] mode, input int steps);
        @(negedge clk);
        #20ns row_rst = 1'b1;
        #200ns row_rst = 1'b0;
        wait (rst === 1'b1);
        mode_changes = 0;
        repeat (edges) @(posedge clk);
        @(negedge clk) #20ns gsel = code;
        #(RowClocks * Period);
        check($sformatf("%s: %0d mode changes, %0d wanted", name, mode_changes, steps), mode_changes == steps);
        expect_mode(name, mode);
        expect_outputs({name, ": ready"}, 1'b1, 1'b0, 1'b0, 1'b1);
    endtask

    // Release pd 20 ns into a low clock phase and follow the sequence for a
    // number of edges, checking after every edge and in every low phase.
    // Returns the edge on which en rose.
    task automatic wake(input int edges, input int first_expected, output int first_seen);
        @(negedge clk);
        #20ns pd = 1'b0;
        first_seen = -1;
        for (int n = 1; n <= edges; n++) begin
            @(posedge clk);
            #1ns;
            if (first_seen < 0 && en === 1'b1)
                first_seen = n;
            expect_step($sformatf("edge %0d after release", n), n, first_expected);
            @(negedge clk);
            expect_step($sformatf("low phase after edge %0d", n), n, first_expected);
        end
    endtask

    int first;

    initial begin
        // Asleep
        #5ns pd = 1'b1;
        armed = 1'b1;
        #1ns expect_asleep("asleep at once, before any clock edge");
        gated_edges = 0;
        repeat (10) begin
            @(posedge clk) #1ns expect_asleep("asleep, clock rising");
            @(negedge clk) #1ns expect_asleep("asleep, clock falling");
        end
        check("no edge on the gated clock in sleep", gated_edges == 0);

        // Wake, then row resets. The rising edges fall 50 ns after the falling ones.
        wake(ResetClocks + 6, 2, first);
        check("en rises on the second edge after release", first == 2);
        check("clamp released 12 clocks after en", clamp_fall - en_rise == ClampClocks * Period);
        check("ready 16 clocks after en", ready_rise - en_rise == ResetClocks * Period);
        row_pulse("0.2 us pulse", 20ns, 200ns, RowClocks);
        row_pulse("1.5 us pulse", 20ns, 1500ns, RowClocks);
        row_pulse("2.5 us pulse", 20ns, 2500ns, 24);
        row_pulse("30 ns glitch between edges", 60ns, 30ns, 0);
        row_pulse("30 ns glitch across an edge", 35ns, 30ns, 0);
        row_pulse("90 ns pulse across an edge", 5ns, 90ns, 0);

        // Gain modes, each taken in a row reset
        expect_mode("gain 8 after the wake", 2'b00);
        mode_pulse("gain 4", 2'b01, 2'b01, 1);
        mode_pulse("gain 2 from gain 4", 2'b11, 2'b11, 1);
        mode_pulse("gain 4 from gain 2", 2'b01, 2'b01, 1);
        mode_pulse("gain 8 from gain 4", 2'b00, 2'b00, 1);
        mode_pulse("gain 2 from gain 8, through gain 4", 2'b11, 2'b11, 2);
        mode_pulse("invalid code at gain 2", 2'b10, 2'b11, 0);
        mode_pulse("gain 8 from gain 2, through gain 4", 2'b00, 2'b00, 2);
        mode_pulse("invalid code at gain 8", 2'b10, 2'b00, 0);
        mode_pulse("gain 4 after the invalid code", 2'b01, 2'b01, 1);
        mode_pulse("invalid code at gain 4", 2'b10, 2'b01, 0);

        // gsel moved while rst is low waits for the next reset
        @(negedge clk) #20ns gsel = 2'b11;
        mode_changes = 0;
        #(30 * Period);
        check("gsel moved outside a reset: no mode change in 30 clocks", mode_changes == 0);
        expect_mode("gsel moved outside a reset", 2'b01);
        mode_pulse("gain 2 taken in the next reset", 2'b11, 2'b11, 1);

        // Late in a reset: the last edge of rst loads, the edge that ends it does not
        late_mode_change("change before the last edge of the reset", RowClocks - 2, 2'b01, 2'b01, 1);
        late_mode_change("change before the edge that ends the reset", RowClocks - 1, 2'b00, 2'b01, 0);
        mode_pulse("gain 8 taken in the next reset", 2'b00, 2'b00, 1);

        // pd mid-sequence, clock parked low
        pd = 1'b1;
        #1ns expect_asleep("back asleep from ready");
        wake(ClampClocks + 3, 2, first);
        park_clock(1'b0);
        #30ns pd = 1'b1;
        #1ns expect_asleep("pd while clamp released, clock parked low");
        #200ns expect_asleep("stays asleep with the clock parked");

        // pd mid-sequence, clock parked high
        run_clock();
        wake(5, 2, first);
        park_clock(1'b1);
        #30ns pd = 1'b1;
        #1ns expect_asleep("pd while waking, clock parked high");
        #200ns expect_asleep("stays asleep with the clock parked high");
        run_clock();

        // Full sequence again after the early pd, with gain 2 taken in the wake's reset after en
        gsel = 2'b11;
        mode_changes = 0;
        wake(ResetClocks + 3, 2, first);
        expect_mode("second wake at gain 2", 2'b11);
        check($sformatf("second wake: %0d mode changes, 2 wanted", mode_changes), mode_changes == 2);
        check("second wake: g4 on the edge after en", mode_first - en_rise == Period);
        check("second wake: g2 one edge later", mode_last - mode_first == Period);
        check("second wake, en on the second edge", first == 2);
        check("second wake, clamp 12 clocks after en", clamp_fall - en_rise == ClampClocks * Period);
        check("second wake, ready 16 clocks after en", ready_rise - en_rise == ResetClocks * Period);
        pd = 1'b1;
        #1ns expect_asleep("asleep after second wake");

        // Release while clk is high. The synchroniser may then take one edge
        // less, but the clamp and reset counts from en must not change, and
        // the mode must not move on the edge of the release.
        mode_changes = 0;
        @(posedge clk) #20ns pd = 1'b0;
        repeat (ResetClocks + 4) @(posedge clk);
        #1ns expect_outputs("ready after release in the high phase", 1'b1, 1'b0, row_rst, 1'b1);
        check("high-phase release, clamp 12 clocks after en",
              clamp_fall - en_rise == ClampClocks * Period);
        check("high-phase release, ready 16 clocks after en",
              ready_rise - en_rise == ResetClocks * Period);
        expect_mode("high-phase release at gain 2", 2'b11);
        check($sformatf("high-phase release: %0d mode changes, 2 wanted", mode_changes), mode_changes == 2);
        check("high-phase release: g4 on the edge after en", mode_first - en_rise == Period);
        check("high-phase release: mode changes at rising clock edges", mode_first % Period == Period / 2);

        check($sformatf("g2 high without g4 %0d times", lone_g2), lone_g2 == 0);
        check($sformatf("mode changed %0d times outside a reset", mode_illegal), mode_illegal == 0);
        check("no unknown output after reset", unknown == 0);
        $display("unknown outputs: %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "wake_sequencer_tb: %0d checks failed", failed);
        $finish;
    end

    initial begin
        #1ms;
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "wake_sequencer_tb: timed out");
    end

endmodule
