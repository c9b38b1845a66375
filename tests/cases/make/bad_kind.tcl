# cell        schematic              drive  kind
set library {
    {tap        xschem/tap.sch         1      well}
    {fill       xschem/fill.sch        1      fill}
}
