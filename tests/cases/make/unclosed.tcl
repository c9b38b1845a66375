# cell        schematic              drive  kind
set library {
    {tap        xschem/tap.sch         1      tap}
    {fill       xschem/fill.sch        1      fill}
