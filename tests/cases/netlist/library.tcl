# cell           schematic                    drive  kind
set library {
    {unused_input   unused_input.sch             1      row}
    {foreign_model  ../synth/foreign_model.sch   1      row}
}
