set library {
    {inv_a    inv_a.sch       1      row}
    {inv_a    inv_b.sch       2      row}
}
