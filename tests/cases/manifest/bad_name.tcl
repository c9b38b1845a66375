set library {
    {inv_a    inv_a.sch       1      row}
    {or2-1    or2_1.sch       1      row}
}
