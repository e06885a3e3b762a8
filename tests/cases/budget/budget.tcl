readout {
  {readout noise short sch} {jobs 2 tsim 0.351}
  {readout noise short pex} {jobs 1 tsim 0.1005}
  {readout op short sch} {jobs 1}
}
