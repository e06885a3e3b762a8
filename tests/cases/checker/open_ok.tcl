# an open-figures list naming the failing current at ss_hot (test of the checker)
open {block demo view test figure idd corner ss_hot limit "<= 350 uA" measured "351 uA (test case)" why "test" issue 0}
