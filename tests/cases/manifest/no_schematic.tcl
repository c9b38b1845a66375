set library {
    {inv_a    {}       1      row}
}
