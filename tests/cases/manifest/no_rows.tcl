set logic {
    inv_a    {comb {Y {!A}}}
}
