# A malformed specification: the second row has no reason, the checker must refuse it.
block bad {malformed}
row { parameter "a" bench demo figure gain required none unit 1 corners tt min 0 max 2 cond c reason r }
row { parameter "b" bench demo figure idd required none unit uA corners tt min none max 350 cond c }
