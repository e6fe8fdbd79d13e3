// Reads of the channel model at a list of pixel falls, each with its own reset, release and fall, noise off
`timescale 1ns / 1ps

module model_linearity_tb;

    real vpixel, vref, vout, vdd, level, low, fall_v;
    logic en = 1'b1;
    logic rst = 1'b1;
    logic clamp = 1'b0;
    logic g4, g2;
    string falls_file, out_file;
    int falls_fd, fd, count, code;

    colpreamp_model dut (.vpixel(vpixel), .vref(vref), .en(en), .rst(rst), .clamp(clamp), .g4(g4), .g2(g2),
                         .vout(vout));

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vref=%f", vref)
            || !$value$plusargs("falls=%s", falls_file) || !$value$plusargs("g4=%b", g4)
            || !$value$plusargs("g2=%b", g2) || !$value$plusargs("out=%s", out_file))
            $fatal(1, "model_linearity_tb: +vdd, +vref, +falls, +g4, +g2 and +out are required");
        if ($test$plusargs("noise_seed="))
            $fatal(1, "model_linearity_tb: the sweep runs with the model's noise off");
        falls_fd = $fopen(falls_file, "r");
        if (falls_fd == 0)
            $fatal(1, "model_linearity_tb: cannot read %s", falls_file);
        fd = $fopen(out_file, "w");
        if (fd == 0)
            $fatal(1, "model_linearity_tb: cannot write %s", out_file);
        $fdisplay(fd, "time rst vpixel vout");

        level = vdd - 0.7;
        vpixel = level;
        count = 0;
        code = $fscanf(falls_fd, "%f", fall_v);
        while (code == 1) begin
            // Reset with the pixel back at its level, longer than the 1.5 us a row gets
            rst = 1'b1;
            low = vpixel;
            for (int k = 1; k <= 20; k++)
                #1 vpixel = low + (level - low) * k / 20.0;
            #4980 rst = 1'b0;

            // Fall over 20 ns, 1 us after the release
            #1000;
            for (int k = 1; k <= 20; k++)
                #1 vpixel = level - fall_v * k / 20.0;
            #2980;
            count++;
            code = $fscanf(falls_fd, "%f", fall_v);
        end
        // Icarus returns 0 rather than -1 at the end of a file that ends in a newline
        if (!$feof(falls_fd) || count == 0)
            $fatal(1, "model_linearity_tb: %s is not a list of falls in volts", falls_file);
        $fclose(falls_fd);
        rst = 1'b1;
        #100;
        $fclose(fd);
        $finish;
    end

    always #5 $fdisplay(fd, "%.10e %0d %.9e %.9e", $realtime * 1.0e-9, rst, vpixel, vout);

endmodule
