// moltro slope table
// Provisional: hand-written bounds until 'make slope_table' runs on the probe. model/slope_table.py
// regenerates this file, with the decks' copy benches/slope_table.inc, from the probe and slope
// benches at each corner; edit the generator, not this file.
//
// The bounds place the probe's count over the 4 us window (probe bench, tt, 27 C: 242) and the
// same scaled by the 15-stage index ring's corners (ss -40 C 1.75 V: 0.767 times, about 186;
// ff 125 C 1.85 V: 1.236 times, about 299) at the slope codes of least drift of the former
// table (ss 2, tt 6, ff 7), linear between them.
//
// bound   B1   B2   B3   B4   B5   B6   B7
// count  165  179  193  207  221  235  270

// SCODE for the probe's count: the number of bounds at or below the count
function automatic logic [2:0] slope_code(input logic [10:0] count);
  logic [10:0] bounds[7];
  bounds = '{11'd165, 11'd179, 11'd193, 11'd207, 11'd221, 11'd235, 11'd270};
  slope_code = 3'd0;
  for (int index = 0; index < 7; index++)
    if (count >= bounds[index]) slope_code = slope_code + 3'd1;
endfunction
