// Read of the channel model as in the read bench: reset released at 1 us, a pixel fall at 2 us
`timescale 1ns / 1ps

module model_read_tb;

    real vpixel, vref, vout, vdd, fall_v;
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
            || !$value$plusargs("fall=%f", fall_v) || !$value$plusargs("g4=%b", g4)
            || !$value$plusargs("g2=%b", g2) || !$value$plusargs("out=%s", out_file))
            $fatal(1, "model_read_tb: +vdd, +vref, +fall, +g4, +g2 and +out are required");
        vpixel = vdd - 0.7;
        fd = $fopen(out_file, "w");
        if (fd == 0)
            $fatal(1, "model_read_tb: cannot write %s", out_file);
        $fdisplay(fd, "time v(vout)");

        #1000 rst = 1'b0;

        // Fall over 20 ns, as the bench's pixel source
        #1000;
        repeat (20) #1 vpixel -= fall_v / 20.0;

        #3980;
        $fclose(fd);
        $finish;
    end

    // Output every 2 ns
    always #2 $fdisplay(fd, "%.6e %.9e", $realtime * 1.0e-9, vout);

endmodule
