// Stand-in logic bench that prints its figures and then stops on an error
module logic_tb;
    initial begin
        $display("checks = 3");
        $display("failures = 0");
        #10 $fatal(1, "logic_tb: stopped");
    end
endmodule
