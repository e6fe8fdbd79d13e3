// Wake sequencer driving the channel model, as the chip's column controller uses them
`timescale 1ns / 1ps

module logic_tb;

    localparam time Period = 100ns;
    localparam int ClampClocks = 12;
    localparam int ReadyClocks = 16;
    localparam int RowClocks = 15;
    localparam time ShortestRowReset = 1500ns;
    localparam time SimulationLimit = 200us;

    // Levels, all relative to the inputs
    localparam real Vref = 0.45;
    localparam real PixelDark = 1.1;
    localparam real PixelFall = 0.1;
    localparam real Gain = 8.0;
    localparam real StepTolerance = 0.02;
    localparam real SettleBand = 1.0e-3;
    localparam time SettleLimit = 2us;
    localparam real SleepBand = 2.0e-3;
    localparam real ResetBand = 0.5e-3;

    logic clk = 1'b0;
    bit clk_run = 1'b1;
    logic pd;
    logic row_rst = 1'b0;
    logic [1:0] gsel = 2'b00;
    logic en, rst, clamp, g4, g2, ready;

    real vpixel = PixelDark;
    real vref = Vref;
    real vout;

    int checks = 0;
    int failures = 0;
    int misses = 0;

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

    colpreamp_model model (
        .vpixel(vpixel),
        .vref(vref),
        .en(en),
        .rst(rst),
        .clamp(clamp),
        .g4(g4),
        .g2(g2),
        .vout(vout)
    );

    // Clock, which can be parked low
    always #(Period / 2) if (clk_run) clk = ~clk;

    // Edge and change log
    // Every output change is stamped with its time and the number of rising clock edges before it, so that
    // the wake's counts are taken from the outputs themselves and a change between edges shows.
    int clock_edges = 0;
    realtime pd_time;

    always @(posedge clk) clock_edges++;
    always @(pd) pd_time = $realtime;

    int en_changes, rst_changes, clamp_changes, ready_changes;
    int en_edge, clamp_edge, ready_edge, rst_rise_edge, rst_fall_edge;
    realtime en_time, rst_time, clamp_time, ready_time, rst_rise_time, rst_fall_time, rst_first_time;
    realtime edge_time = -1.0;
    real vout_at_ready, vout_at_release;
    int rst_off_edge = 0;

    always @(posedge clk) edge_time = $realtime;

    always @(en) begin
        en_changes++;
        en_time = $realtime;
        en_edge = clock_edges;
    end

    // rst is a flop's output, so it may only move on a rising clock edge or with pd
    always @(rst) begin
        rst_changes++;
        rst_time = $realtime;
        if (rst_changes == 1)
            rst_first_time = $realtime;
        if (rst === 1'b1) begin
            rst_rise_time = $realtime;
            rst_rise_edge = clock_edges;
        end else if (rst === 1'b0) begin
            rst_fall_time = $realtime;
            rst_fall_edge = clock_edges;
            vout_at_release = vout;
        end
        if ($realtime != edge_time && $realtime != pd_time) begin
            rst_off_edge++;
            $display("rst moved at %0t, off the clock's edges and pd", $time);
        end
    end

    always @(clamp) begin
        clamp_changes++;
        clamp_time = $realtime;
        clamp_edge = clock_edges;
    end

    always @(ready) begin
        ready_changes++;
        ready_time = $realtime;
        ready_edge = clock_edges;
        vout_at_ready = vout;
    end

    // Gain mode log
    // g4 and g2 are taken at the end of their time step. They may move with pd, which clears them, or on a
    // rising edge that found rst high and left it high, one of them at a time, and g2 is never high alone.
    int mode_changes;
    realtime mode_first_time, mode_last_time;
    int mode_off_reset = 0;
    int mode_both = 0;
    int lone_g2 = 0;
    logic rst_at_edge;
    logic [1:0] mode_before = 2'b00;

    always @(posedge clk) rst_at_edge = rst;

    always @(g4 or g2) begin
        #0;
        mode_changes++;
        if (mode_changes == 1)
            mode_first_time = $realtime;
        mode_last_time = $realtime;
        if (g2 === 1'b1 && g4 !== 1'b1) begin
            lone_g2++;
            $display("g2 high without g4 at %0t", $time);
        end
        if ($realtime == pd_time) begin
            if (g4 !== 1'b0 || g2 !== 1'b0) begin
                mode_off_reset++;
                $display("pd left g4=%b g2=%b at %0t", g4, g2, $time);
            end
        end else begin
            if ($realtime != edge_time || rst_at_edge !== 1'b1 || rst !== 1'b1) begin
                mode_off_reset++;
                $display("g4=%b g2=%b moved at %0t outside a reset", g4, g2, $time);
            end
            if (g4 !== mode_before[0] && g2 !== mode_before[1]) begin
                mode_both++;
                $display("g4 and g2 moved together at %0t", $time);
            end
        end
        mode_before = {g2, g4};
    end

    task automatic clear_log;
        en_changes = 0;
        rst_changes = 0;
        clamp_changes = 0;
        ready_changes = 0;
        mode_changes = 0;
    endtask

    // Checks
    task automatic check(input string name, input bit condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0t: %s (en=%b clamp=%b rst=%b g4=%b g2=%b ready=%b vout=%.4f)",
                     $time, name, en, clamp, rst, g4, g2, ready, vout);
        end
    endtask

    // A listed miss is a check that the model is known to fail, for the reason given. It is printed and counted
    // apart, never as a pass.
    task automatic check_listed(input string name, input bit condition, input string reason);
        checks++;
        if (!condition) begin
            misses++;
            $display("MISS %0t: %s (listed: %s)", $time, name, reason);
        end
    endtask

    task automatic expect_outputs(input string name, input logic en_want, input logic clamp_want,
                                  input logic rst_want, input logic ready_want);
        check(name, en === en_want && clamp === clamp_want && rst === rst_want && ready === ready_want);
    endtask

    // Asleep, at gain 8
    task automatic expect_asleep(input string name);
        check(name, en === 1'b0 && clamp === 1'b1 && rst === 1'b1 && ready === 1'b0 && g4 === 1'b0 && g2 === 1'b0);
    endtask

    // The mode on the sequencer's outputs and at the model's inputs
    task automatic expect_mode(input string name, input logic [1:0] mode);
        check($sformatf("%s: g4=%b g2=%b, %b wanted", name, g4, g2, mode), {g2, g4} === mode);
        check($sformatf("%s: the model sees g4=%b g2=%b", name, model.g4, model.g2), {model.g2, model.g4} === mode);
    endtask

    // Cin over Cf: one unit of Cf at gain 8, one more with g4 and two more with g2
    function automatic real mode_gain();
        return Gain / (1.0 + g4 + 2.0 * g2);
    endfunction

    // Ready, with rst checked apart
    task automatic expect_ready(input string name);
        check(name, en === 1'b1 && clamp === 1'b0 && ready === 1'b1);
    endtask

    task automatic expect_idle(input string name);
        expect_outputs(name, 1'b1, 1'b0, 1'b0, 1'b1);
    endtask

    task automatic expect_near(input string name, input real value, input real target, input real band);
        check($sformatf("%s: %.5f V against %.5f V within %.2g V", name, value, target, band),
              value <= target + band && value >= target - band);
    endtask

    function automatic real reset_level();
        return vref + model.offset_v;
    endfunction

    // Outputs k clock edges after the one that raised en
    // From ready on, rst equals a row_rst held through the wake. A toggling row_rst is checked in the wake itself.
    task automatic expect_wake_step(input string name, input int k, input bit row_rst_held);
        if (k < 0)
            expect_asleep(name);
        else if (k < ClampClocks)
            expect_outputs(name, 1'b1, 1'b1, 1'b1, 1'b0);
        else if (k < ReadyClocks)
            expect_outputs(name, 1'b1, 1'b0, 1'b1, 1'b0);
        else if (row_rst_held)
            expect_outputs(name, 1'b1, 1'b0, row_rst, 1'b1);
        else
            expect_ready(name);
    endtask

    // Stimulus timing
    // pd and row_rst must move well away from the clock's edges, or the bench would test a race.
    task automatic away_from_edges(input string name);
        realtime phase;
        phase = $realtime - Period * $floor($realtime / Period);
        if (phase < 5.0 || (phase > 45.0 && phase < 55.0) || phase > 95.0)
            $fatal(1, "logic_tb: %s at %0t lies on a clock edge", name, $time);
    endtask

    // Power-down
    // pd acts at once, so every output must be asleep in the time step of its rise, with the clock
    // running or parked.
    task automatic power_down(input string name);
        logic en_before, clamp_before, rst_before, ready_before, g4_before;
        away_from_edges(name);
        en_before = en;
        clamp_before = clamp;
        rst_before = rst;
        ready_before = ready;
        g4_before = g4;
        pd = 1'b1;
        #1ps;
        expect_asleep({name, ": asleep in the time step of pd"});
        check({name, ": en falls with pd"}, en_before !== 1'b1 || en_time == pd_time);
        check({name, ": clamp rises with pd"}, clamp_before !== 1'b0 || clamp_time == pd_time);
        check({name, ": rst rises with pd"}, rst_before !== 1'b0 || rst_time == pd_time);
        check({name, ": ready falls with pd"}, ready_before !== 1'b1 || ready_time == pd_time);
        check({name, ": g4 falls with pd"}, g4_before !== 1'b1 || mode_last_time == pd_time);
    endtask

    // Wake
    // pd is released now and the wake followed edge by edge. A release in the clock's high phase makes a
    // rising edge on the gated clock, so en then comes one edge earlier. The clamp and ready counts run
    // from en either way. With toggle set, row_rst toggles all through the wake and must change nothing
    // before ready. After ready its toggles can be high at two successive edges and start a row reset.
    bit toggling = 1'b0;

    always begin
        wait (toggling);
        #73.37ns;
        if (toggling)
            row_rst = ~row_rst;
    end

    task automatic wake(input string name, input bit toggle, input string listed = "");
        int release_edges, first;
        realtime release_time;

        away_from_edges(name);
        first = (clk === 1'b1) ? 1 : 2;
        clear_log();
        toggling = toggle;
        pd = 1'b0;
        release_time = $realtime;
        release_edges = clock_edges;
        #1ps expect_asleep({name, ": asleep just after the release"});

        for (int n = 1; n <= first + ReadyClocks + 2; n++) begin
            @(posedge clk);
            #1ns expect_wake_step($sformatf("%s: edge %0d after the release", name, n), n - first, !toggle);
            if (n == first + ReadyClocks - 1 && listed == "")
                expect_near({name, ": output at the reset level one clock before ready"}, vout, reset_level(),
                            ResetBand);
            else if (n == first + ReadyClocks - 1)
                check_listed($sformatf("%s: output at the reset level one clock before ready: %.5f V against %.5f V within %.2g V",
                                       name, vout, reset_level(), ResetBand),
                             vout <= reset_level() + ResetBand && vout >= reset_level() - ResetBand, listed);
            #97ns expect_wake_step($sformatf("%s: late in the period after edge %0d", name, n), n - first,
                                   !toggle);
        end
        toggling = 1'b0;

        check({name, ": en changes once"}, en_changes == 1);
        check($sformatf("%s: en on edge %0d after the release, seen on %0d", name, first,
                        en_edge - release_edges), en_edge - release_edges == first);
        check({name, ": clamp changes once"}, clamp_changes == 1);
        check($sformatf("%s: clamp released %0d edges after en, seen %0d", name, ClampClocks,
                        clamp_edge - en_edge), clamp_edge - en_edge == ClampClocks);
        check({name, ": clamp released 12 periods after en"}, clamp_time - en_time == ClampClocks * Period);
        check({name, ": ready changes once"}, ready_changes == 1);
        check($sformatf("%s: ready %0d edges after en, seen %0d", name, ReadyClocks, ready_edge - en_edge),
              ready_edge - en_edge == ReadyClocks);
        check({name, ": ready 16 periods after en"}, ready_time - en_time == ReadyClocks * Period);
        if (toggle)
            check({name, ": rst held high until ready with row_rst toggling"},
                  rst_changes == 0 || rst_first_time >= ready_time);
        else
            check({name, ": rst never moves with row_rst held"}, rst_changes == 0);
        expect_near({name, ": output at the reset level at ready"}, vout_at_ready, reset_level(), ResetBand);
        if (mode_changes > 0)
            check($sformatf("%s: mode taken from %.0f to %.0f ns after en, before ready at %.0f ns", name,
                            mode_first_time - en_time, mode_last_time - en_time, ready_time - en_time),
                  mode_first_time > en_time && mode_last_time < ready_time);
    endtask

    // Sleep with the clock running
    task automatic sleep(input string name, input int clocks);
        clear_log();
        repeat (clocks) begin
            @(posedge clk) #1ns expect_asleep({name, ": asleep, clock high"});
            @(negedge clk) #1ns expect_asleep({name, ": asleep, clock low"});
            expect_near({name, ": output held at vref"}, vout, vref, SleepBand);
        end
        check({name, ": no output moves in sleep"},
              en_changes == 0 && rst_changes == 0 && clamp_changes == 0 && ready_changes == 0 && mode_changes == 0);
    endtask

    // Row reset
    // rst rises on the second successive rising edge that sees row_rst high. It falls on the first edge that sees
    // row_rst low once it has been high for 15 clocks, and the output must be at the reset level by then. With
    // restore_pixel the pixel returns to its dark level 100 ns after rst rises, so that the row reset drains a
    // read's charge.
    task automatic row_reset(input string name, input time width, input bit restore_pixel = 1'b0);
        int rise_edges, fall_edges, rise_want, fall_want;

        check({name, ": rst low before row_rst"}, rst === 1'b0);
        away_from_edges({name, ", rise"});
        clear_log();
        rise_edges = clock_edges;
        rise_want = rise_edges + 2;
        row_rst = 1'b1;
        fork
            begin
                #1ps check({name, ": rst waits for the clock"}, rst === 1'b0);
                #(width - 1ps);
                away_from_edges({name, ", fall"});
                fall_edges = clock_edges;
                row_rst = 1'b0;
            end
            if (restore_pixel) begin
                wait (clock_edges >= rise_want);
                #100ns vpixel = PixelDark;
            end
        join
        check($sformatf("%s: row_rst high at %0d edges, at least 2", name, fall_edges - rise_edges),
              fall_edges - rise_edges >= 2);

        fall_want = (fall_edges + 1 > rise_want + RowClocks) ? fall_edges + 1 : rise_want + RowClocks;
        wait (clock_edges >= fall_want);
        #1ns;
        check({name, ": rst rises and falls once"}, rst_changes == 2 && rst === 1'b0);
        check($sformatf("%s: rst rises on edge %0d after row_rst, seen %0d", name, 2, rst_rise_edge - rise_edges),
              rst_rise_edge == rise_want);
        check($sformatf("%s: rst falls on edge %0d after row_rst, seen %0d", name, fall_want - rise_edges,
                        rst_fall_edge - rise_edges), rst_fall_edge == fall_want);
        check($sformatf("%s: rst high for %0d clocks, at least %0d", name, rst_fall_edge - rst_rise_edge, RowClocks),
              rst_fall_edge - rst_rise_edge >= RowClocks);
        check($sformatf("%s: rst high for %.3g us, at least 1.5 us", name, (rst_fall_time - rst_rise_time) / 1000.0),
              rst_fall_time - rst_rise_time >= ShortestRowReset);
        expect_near({name, ": output at the reset level at the release"}, vout_at_release, reset_level(), ResetBand);
        expect_idle({name, ": idle after the release"});
        $display("%s: row_rst high for %.3g us, rst high for %0d clocks", name, width / 1000.0,
                 rst_fall_edge - rst_rise_edge);
    endtask

    // A row_rst held through the wake holds rst past ready, up to the first edge that sees row_rst low
    task automatic end_held_reset(input string name);
        int fall_edges;
        check({name, ": rst held with row_rst"}, rst === 1'b1 && row_rst === 1'b1);
        away_from_edges(name);
        clear_log();
        fall_edges = clock_edges;
        row_rst = 1'b0;
        #1ps check({name, ": rst waits for the clock"}, rst === 1'b1);
        wait (clock_edges >= fall_edges + 1);
        #1ns;
        check({name, ": rst falls once, on the next edge"}, rst_changes == 1 && rst_fall_edge == fall_edges + 1);
        expect_idle(name);
    endtask

    // A pulse shorter than a clock period is seen at one edge at most and must leave rst low. It is placed
    // after a falling edge, either clear of the next rising edge or centred on it.
    task automatic short_pulse(input string name, input time width, input bit across_edge);
        int edges_before;
        @(negedge clk);
        #(across_edge ? Period / 2 - width / 2 : Period / 2 + 10ns);
        check({name, ": rst low before the pulse"}, rst === 1'b0);
        away_from_edges({name, ", rise"});
        clear_log();
        edges_before = clock_edges;
        row_rst = 1'b1;
        #(width);
        away_from_edges({name, ", fall"});
        row_rst = 1'b0;
        check($sformatf("%s: %0d rising edges inside the pulse", name, clock_edges - edges_before),
              clock_edges - edges_before == (across_edge ? 1 : 0));
        repeat (3) @(posedge clk);
        #1ns;
        check({name, ": rst never moves"}, rst_changes == 0 && rst === 1'b0);
        expect_idle(name);
    endtask

    // A second pulse inside the count neither restarts nor stretches it
    task automatic pulse_during_count(input string name);
        int rise_edges;
        check({name, ": rst low before row_rst"}, rst === 1'b0);
        away_from_edges(name);
        clear_log();
        rise_edges = clock_edges;
        row_rst = 1'b1;
        #200ns row_rst = 1'b0;
        #400ns row_rst = 1'b1;
        #200ns row_rst = 1'b0;
        wait (clock_edges >= rise_edges + 2 + RowClocks);
        #1ns;
        check({name, ": rst rises and falls once"}, rst_changes == 2 && rst === 1'b0);
        check($sformatf("%s: rst high for %0d clocks from the first pulse, %0d wanted", name,
                        rst_fall_edge - rst_rise_edge, RowClocks),
              rst_rise_edge == rise_edges + 2 && rst_fall_edge == rise_edges + 2 + RowClocks);
    endtask

    // Read
    // The pixel falls by 100 mV in 20 ns. The step is taken from the 100 ns before the fall to the last
    // 200 ns of a 4 us window, and it must settle to 0.1 % of itself within 2 us of the fall. With move_gsel
    // the column controller sets gsel to a new code 1 us after the fall, which must wait for the next row reset.
    localparam int ReadSamples = 4000;
    real read_step, read_settle_ns;

    task automatic pixel_fall;
        repeat (20) #1ns vpixel -= PixelFall / 20.0;
    endtask

    task automatic read(input string name, input bit move_gsel = 1'b0, input logic [1:0] code = 2'b00);
        real level_before, final_level, wanted, gain;
        real samples[ReadSamples];
        int last_outside;
        logic [1:0] mode;

        clear_log();
        #400ns;
        level_before = 0.0;
        repeat (100) begin
            level_before += vout / 100.0;
            #1ns;
        end

        gain = mode_gain();
        mode = {g2, g4};
        fork
            pixel_fall();
            if (move_gsel) begin
                #1us away_from_edges({name, ", gsel"});
                gsel = code;
            end
        join_none
        for (int i = 0; i < ReadSamples; i++) begin
            #1ns samples[i] = vout;
        end

        final_level = 0.0;
        for (int i = ReadSamples - 200; i < ReadSamples; i++)
            final_level += samples[i] / 200.0;
        read_step = final_level - level_before;
        wanted = gain * PixelFall;
        last_outside = -1;
        for (int i = 0; i < ReadSamples; i++)
            if (samples[i] > final_level + SettleBand * wanted || samples[i] < final_level - SettleBand * wanted)
                last_outside = i;
        read_settle_ns = last_outside + 1.0;

        check($sformatf("%s: step %.4f V for a %.3f V fall, %.0f times within 2 %%", name, read_step, PixelFall, gain),
              read_step <= wanted * (1.0 + StepTolerance) && read_step >= wanted * (1.0 - StepTolerance));
        check($sformatf("%s: settled to 0.1 %% in %.0f ns, within 2 us", name, read_settle_ns),
              read_settle_ns <= SettleLimit / 1ns);
        check({name, ": no output moves during the read"},
              en_changes == 0 && rst_changes == 0 && clamp_changes == 0 && ready_changes == 0 && mode_changes == 0);
        expect_mode({name, ": mode held"}, mode);
        expect_idle({name, ": ready after the read"});
        $display("%s: step %.4f V, settled in %.0f ns", name, read_step, read_settle_ns);
    endtask

    // Row reset with a new gsel, set well before row_rst. The mode must move on the edges after the one that
    // raises rst, in as many steps as given, one clock apart, and be at the model before the release.
    task automatic mode_row_reset(input string name, input logic [1:0] code, input logic [1:0] mode, input int steps);
        logic [1:0] previous;
        previous = {g2, g4};
        away_from_edges({name, ", gsel"});
        gsel = code;
        #200ns;
        check({name, ": gsel waits for the reset"}, {g2, g4} === previous);
        row_reset(name, 200ns, 1'b1);
        expect_mode(name, mode);
        check($sformatf("%s: %0d mode changes, %0d wanted", name, mode_changes, steps), mode_changes == steps);
        if (steps > 0 && mode_changes == steps) begin
            check($sformatf("%s: first change %.0f ns after rst rose, one period wanted", name,
                            mode_first_time - rst_rise_time), mode_first_time - rst_rise_time == Period);
            check($sformatf("%s: last change %.0f ns after the first, %0d periods wanted", name,
                            mode_last_time - mode_first_time, steps - 1),
                  mode_last_time - mode_first_time == (steps - 1) * Period);
            check({name, ": mode in place before the release"}, mode_last_time < rst_fall_time);
        end
    endtask

    // gsel moved in the low phase before the edge that ends a 200 ns row reset, which must not take it
    task automatic gsel_at_release(input string name, input logic [1:0] code);
        int rise_edges;
        logic [1:0] previous;
        previous = {g2, g4};
        check({name, ": rst low before row_rst"}, rst === 1'b0);
        away_from_edges(name);
        clear_log();
        rise_edges = clock_edges;
        row_rst = 1'b1;
        #200ns row_rst = 1'b0;
        wait (clock_edges >= rise_edges + 1 + RowClocks);
        #60ns gsel = code;
        wait (clock_edges >= rise_edges + 4 + RowClocks);
        #1ns;
        check($sformatf("%s: rst falls on edge %0d after row_rst, seen %0d", name, 2 + RowClocks,
                        rst_fall_edge - rise_edges), rst_changes == 2 && rst_fall_edge == rise_edges + 2 + RowClocks);
        check($sformatf("%s: %0d mode changes, none wanted", name, mode_changes), mode_changes == 0);
        expect_mode(name, previous);
        expect_idle(name);
    endtask

    // Parked clock
    task automatic park_clock;
        @(posedge clk);
        @(negedge clk);
        clk_run = 1'b0;
    endtask

    task automatic run_clock;
        clk_run = 1'b1;
    endtask

    // Scenarios
    real deviation;
    realtime pd_rise;

    initial begin
        // Asleep from the start, clock running
        #23ns power_down("power-up");
        sleep("first sleep", 30);

        // Wake with row_rst held, which holds rst past ready
        row_rst = 1'b1;
        @(negedge clk) #17ns wake("first wake", 1'b0);
        #15ns end_held_reset("row_rst low once ready");

        // Glitches and pulses shorter than a clock period
        short_pulse("30 ns glitch between edges", 30ns, 1'b0);
        short_pulse("30 ns glitch across an edge", 30ns, 1'b1);
        short_pulse("80 ns pulse across an edge", 80ns, 1'b1);

        // Row resets from 0.2 us to longer than the count, then a read
        @(negedge clk) #20ns row_reset("0.2 us row reset", 200ns);
        @(negedge clk) #37ns row_reset("1.5 us row reset", 1500ns);
        @(negedge clk) #20ns row_reset("1.6 us row reset", 1600ns);
        @(negedge clk) #81ns row_reset("2.5 us row reset", 2500ns);
        @(negedge clk) #20ns pulse_during_count("second pulse during the count");
        @(negedge clk) #61ns row_reset("first row reset", 200ns);
        read("first read");

        // Power-down during a read, with the clock parked
        #9ns row_reset("second row reset", 200ns, 1'b1);
        #400ns;
        park_clock();
        #20ns fork
            pixel_fall();
        join_none
        #117ns;
        deviation = vout - vref;
        check($sformatf("power-down mid-read: output moving, %.3f V above vref", deviation), deviation > 0.1);
        pd_rise = $realtime;
        clear_log();
        power_down("power-down mid-read");
        // The clamp pulls the output back with its own time constant, which the model takes from the
        // transistors, so the checks wait one constant and then long enough to come within the sleep band.
        #500ns expect_asleep("asleep with the clock parked");
        check("no output moves with the clock parked",
              en_changes == 1 && rst_changes == 1 && clamp_changes == 1 && ready_changes == 1);
        if (model.clamp_tau_s > 500.0e-9) #(model.clamp_tau_s * 1.0e9 - 500.0);
        check($sformatf("output returning toward vref, %.4f V from it after one clamp time constant", vout - vref),
              vout - vref < 0.5 * deviation && vout - vref > -SleepBand);
        run_clock();
        vpixel = PixelDark;
        #(model.clamp_tau_s * 1.0e9 * $ln(2.0 * deviation / SleepBand));
        expect_near("output at vref after the clamp's pull-back", vout, vref, SleepBand);
        sleep("sleep after the power-down", 10);

        // A new wake works as the first, and takes gain 4 in its own reset
        #20ns gsel = 2'b01;
        row_rst = 1'b1;
        @(negedge clk) #31ns wake("wake after the power-down", 1'b0);
        check($sformatf("wake after the power-down: %0d mode changes, 1 wanted", mode_changes), mode_changes == 1);
        expect_mode("gain 4 after the wake", 2'b01);
        #43ns end_held_reset("row_rst low after the new wake");
        @(negedge clk) #30ns gsel = 2'b00;
        @(negedge clk) #30ns row_reset("row reset after the new wake", 200ns, 1'b1);
        check($sformatf("row reset after the new wake: %0d mode changes, 1 wanted", mode_changes), mode_changes == 1);
        expect_mode("gain 8 from the row reset after the new wake", 2'b00);
        read("read after the new wake");

        // Short pd pulses: in the low phase, across a rising edge, in the high phase
        row_rst = 1'b1;
        @(negedge clk) #11ns power_down("pulse in the low phase");
        // The model's op-amp sleeps at once, and its output follows the clamp alone. On transistors the sleep
        // switch pulls the first stage low and the Miller capacitor carries the output down with it, so after a
        // pulse this short the model starts its wake from nearer the read's level and settles later.
        #30ns wake("wake after the low-phase pulse", 1'b0,
                   "the model lacks the Miller capacitor's pull on the output at a short power-down");
        @(negedge clk) #30ns power_down("pulse across a rising edge");
        @(posedge clk) expect_asleep("asleep across the rising edge");
        #40ns wake("wake after the pulse across an edge", 1'b0);
        @(posedge clk) #10ns power_down("pulse in the high phase");
        #10ns gsel = 2'b11;
        #20ns wake("wake after the high-phase pulse", 1'b0);
        check($sformatf("wake after the high-phase pulse: %0d mode changes, 2 wanted", mode_changes),
              mode_changes == 2);
        expect_mode("gain 2 after the high-phase pulse", 2'b11);

        // A pulse in mid-wake restarts the count
        @(negedge clk) #10ns power_down("before the interrupted wake");
        #30ns pd = 1'b0;
        repeat (8) @(posedge clk);
        #20ns check("interrupted wake: en up, clamp closed", en === 1'b1 && clamp === 1'b1 && ready === 1'b0);
        expect_mode("interrupted wake: gain 2 taken after en", 2'b11);
        #13ns power_down("pulse in mid-wake");
        #25ns wake("wake after the mid-wake pulse", 1'b0);

        // row_rst toggling all through a wake
        @(negedge clk) #10ns power_down("before the toggled wake");
        #100ns gsel = 2'b00;
        #100ns wake("wake with row_rst toggling", 1'b1);
        expect_mode("gain 8 after the toggled wake", 2'b00);
        row_rst = 1'b0;
        repeat (RowClocks + 2) @(posedge clk);
        #1ns check("rst low 17 edges after the toggling stops", rst === 1'b0);
        @(negedge clk) #20ns row_reset("row reset after the toggled wake", 200ns, 1'b1);
        read("read after the toggled wake");

        // Gain modes, each taken in a row reset and passed to the model, and the invalid code in each
        @(negedge clk) #20ns mode_row_reset("gain 4", 2'b01, 2'b01, 1);
        @(negedge clk) #20ns mode_row_reset("gain 2 from gain 4", 2'b11, 2'b11, 1);
        @(negedge clk) #20ns mode_row_reset("invalid code at gain 2", 2'b10, 2'b11, 0);
        @(negedge clk) #20ns mode_row_reset("gain 8 from gain 2, through gain 4", 2'b00, 2'b00, 2);
        @(negedge clk) #20ns mode_row_reset("invalid code at gain 8", 2'b10, 2'b00, 0);
        @(negedge clk) #20ns mode_row_reset("gain 2 from gain 8, through gain 4", 2'b11, 2'b11, 2);
        @(negedge clk) #20ns mode_row_reset("gain 4 from gain 2", 2'b01, 2'b01, 1);
        @(negedge clk) #20ns mode_row_reset("invalid code at gain 4", 2'b10, 2'b01, 0);
        @(negedge clk) #20ns gsel_at_release("gain 8 set just before the release", 2'b00);
        @(negedge clk) #20ns mode_row_reset("gain 8 in the next row reset", 2'b00, 2'b00, 1);

        // gsel moved in the middle of a read waits for the next row reset
        @(negedge clk) #20ns read("read with gsel moved to gain 2", 1'b1, 2'b11);
        @(negedge clk) #20ns mode_row_reset("gain 2 in the row reset after the read", 2'b11, 2'b11, 2);

        // reads at the low gains, the model's Cf following the selects
        read("read at gain 2");
        @(negedge clk) #20ns mode_row_reset("gain 4 for a read", 2'b01, 2'b01, 1);
        read("read at gain 4");
        @(negedge clk) #20ns mode_row_reset("gain 8 again", 2'b00, 2'b00, 1);
        read("read at gain 8 after the modes");

        check($sformatf("g2 high without g4 %0d times", lone_g2), lone_g2 == 0);
        check($sformatf("g4 or g2 moved %0d times outside a reset", mode_off_reset), mode_off_reset == 0);
        check($sformatf("g4 and g2 moved together %0d times off pd", mode_both), mode_both == 0);
        check($sformatf("rst moved %0d times off the clock's edges and pd", rst_off_edge), rst_off_edge == 0);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("misses = %0d", misses);
        $finish;
    end

    initial begin
        #(SimulationLimit);
        $fatal(1, "logic_tb: still running at %0t", $time);
    end

endmodule
