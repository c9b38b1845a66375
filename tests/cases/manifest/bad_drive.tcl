set library {
    {inv_a    inv_a.sch       0      row}
}
