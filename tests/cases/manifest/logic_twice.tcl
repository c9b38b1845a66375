set library {
    {inv_a    inv_a.sch       1      row}
}

set logic {
    inv_a    {comb {Y {!A}}}
    inv_a    {comb {Y {A}}}
}
