# cell   schematic                   drive  kind
set library {
    {inv_1  ../../../xschem/inv_1.sch  1      row}
    {tap    ../../../xschem/tap.sch    1      tap}
}

set logic {
    inv_1  {comb {Y {!A}}}
    tap    none
}
