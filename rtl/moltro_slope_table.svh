// moltro slope table
// Provisional: hand-written bounds until 'make slope_table' runs on the probe. model/slope_table.py
// regenerates this file, with the decks' copy benches/slope_table.inc, from the probe and slope
// benches at each corner; edit the generator, not this file.
//
// The bounds place the probe's count over the 4 us window by the index ring's figures scaled to
// 31 stages and a divide-by-8 (tt 27 C about 279, ss -40 C 1.75 V about 214, ff 125 C 1.85 V
// about 345), with the slope codes of least drift of the former table (ss 2, tt 6, ff 7) and
// linear between them.
//
// bound   B1   B2   B3   B4   B5   B6   B7
// count  190  206  222  238  254  271  312

// SCODE for the probe's count: the number of bounds at or below the count
function automatic logic [2:0] slope_code(input logic [10:0] count);
  logic [10:0] bounds[7];
  bounds = '{11'd190, 11'd206, 11'd222, 11'd238, 11'd254, 11'd271, 11'd312};
  slope_code = 3'd0;
  for (int index = 0; index < 7; index++)
    if (count >= bounds[index]) slope_code = slope_code + 3'd1;
endfunction
