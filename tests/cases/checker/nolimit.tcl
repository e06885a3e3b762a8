# A row with neither limit is a check that cannot fail: the checker must refuse it.
block nolimit {no limit}
row { parameter "a" bench demo figure gain required none unit 1 corners tt min none max none cond c reason r }
