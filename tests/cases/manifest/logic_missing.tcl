set library {
    {inv_a    inv_a.sch       1      row}
    {dff_a    dff_a.sch       2      row}
    {tap      tap.sch         1      tap}
}

set logic {
    inv_a    {comb {Y {!A}}}
    tap      none
}
