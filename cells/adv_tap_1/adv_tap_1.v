// adv_tap_1: well and substrate tap of the Advota library; no logic.
`timescale 1ns/1ps
`celldefine
module adv_tap_1 ();
endmodule
`endcelldefine
