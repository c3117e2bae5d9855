`timescale 1ns/1ps

module broken;

    initial $display("failures = 0")

endmodule
