readout {
  {readout noise short sch} {jobs 2 tsim 0.351}
  {readout noise short pex} {jobs 2 tsim 0.351}
  {readout op short sch} {jobs 1}
  total {runs 4 tsim 0.4515}
}
