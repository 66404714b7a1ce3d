// Zebline sequencer holds, a test input with a range hold of 24 us
// The macro model's bias takes 25 us to settle after a range change, so rows after a change
// must come out with a wrong slope.
localparam int RangeHoldCycles = 1200;
localparam int PowerHoldCycles = 2000;
localparam int TrimHoldCycles = 2000;
