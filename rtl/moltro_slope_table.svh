// moltro slope table
// Provisional: hand-written bounds until 'make slope_table' runs on the probe. model/slope_table.py
// regenerates this file, with the decks' copy benches/slope_table.inc, from the probe and slope
// benches at each corner; edit the generator, not this file.
//
// The bounds come from the model bench's probe counts at 27 C (signoff sim signoff/moltro.toml
// model, transistors: ss_cold 217, tt 288, ff_hot_highrc 363) and the SCODE of least drift there
// by the model (ss_cold 2, tt 6, ff 7): each bound lies where the line through the ss and tt
// points, or halfway from tt to ff for B7, crosses half a code.
//
// bound   B1   B2   B3   B4   B5   B6   B7
// count  190  208  226  244  261  279  325

// SCODE for the probe's count: the number of bounds at or below the count
function automatic logic [2:0] slope_code(input logic [10:0] count);
  logic [10:0] bounds[7];
  bounds = '{11'd190, 11'd208, 11'd226, 11'd244, 11'd261, 11'd279, 11'd325};
  slope_code = 3'd0;
  for (int index = 0; index < 7; index++)
    if (count >= bounds[index]) slope_code = slope_code + 3'd1;
endfunction
