// Long noise run of the channel model in the amplify phase, then a pixel fall that measures its gain
`timescale 1ns / 1ps

module model_noise_tb;

    real vpixel, vref, vout, vdd, record_ms, fall_v;
    logic en = 1'b1;
    logic rst = 1'b1;
    logic clamp = 1'b0;
    logic g4, g2;
    string out_file;
    int fd;

    colpreamp_model dut (.vpixel(vpixel), .vref(vref), .en(en), .rst(rst), .clamp(clamp), .g4(g4), .g2(g2),
                         .vout(vout));

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vref=%f", vref)
            || !$value$plusargs("record_ms=%f", record_ms) || !$value$plusargs("fall=%f", fall_v)
            || !$value$plusargs("g4=%b", g4) || !$value$plusargs("g2=%b", g2) || !$value$plusargs("out=%s", out_file))
            $fatal(1, "model_noise_tb: +vdd, +vref, +record_ms, +fall, +g4, +g2 and +out are required");
        if (!$test$plusargs("noise_seed="))
            $fatal(1, "model_noise_tb: +noise_seed is required, since the model is quiet without it");
        vpixel = vdd - 0.7;
        fd = $fopen(out_file, "w");
        if (fd == 0)
            $fatal(1, "model_noise_tb: cannot write %s", out_file);
        $fdisplay(fd, "time rst vpixel vout");

        #2000 rst = 1'b0;

        // Amplify phase with the pixel constant
        #(record_ms * 1.0e6);

        // Gain step, over 20 ns as the read bench's pixel source
        repeat (20) #1 vpixel -= fall_v / 20.0;

        #59980;
        $fclose(fd);
        $finish;
    end

    // Samples every 10 ns, the period of the model's noise generators
    always #10 $fdisplay(fd, "%.10e %0d %.9e %.9e", $realtime * 1.0e-9, rst, vpixel, vout);

endmodule
