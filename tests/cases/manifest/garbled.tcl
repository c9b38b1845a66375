set library {
    {inv_a    inv_a.sch       1      row}
    {dff_a    dff_a.sch       2      row
}
