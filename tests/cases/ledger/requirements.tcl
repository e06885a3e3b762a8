# A small ledger for tests/test_ledger.tcl: one item per state the ledger
# can find, on the readout's real manifest and tables, judged against log.txt.
item passes   {block readout source "test" what "a row that passes at every corner" holds {{row readout sch idd}}}
item failing  {block readout source "test" what "a row that fails (listed as not built)" holds {{row readout sch vdd}}}
item missing  {block absent source "test" what "a block that does not exist, not listed" holds {{row absent beh resolution}}}
item stale    {block readout source "test" what "a caught fault, still listed as not built" holds {{fault readout short}}}
item ran      {block readout source "test" what "a bench that ran" holds {{bench readout chain sch}}}
item openfig  {block readout source "test" what "a row failing only at a listed figure" holds {{row readout sch gain_err}}}
item mixed    {block readout source "test" what "one predicate holds, one does not (not listed)" holds {{bench readout chain sch} {bench readout loop pex}}}
