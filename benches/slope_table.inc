* moltro slope table
* Placeholder until 'make slope_table' writes it from the slope bench (model/slope_table.py):
* SCODE 6, the default, for every probe count.

compose slope_bounds values 0 0 0 0 0 0 2047
