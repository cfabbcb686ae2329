// ----------------------------------------------------------------------------
// bf_tapstack.v  row cells between taps, no logic at the ports
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bf_tapstack ();
endmodule
