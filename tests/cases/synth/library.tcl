# cell                   schematic                  drive  kind
set library {
    {case_one_row          case_one_row.sch           1      row}
    {case_two_over_one     case_two_over_one.sch      1      row}
    {case_three_over_two   case_three_over_two.sch    1      row}
    {case_stack_over_pair  case_stack_over_pair.sch   1      row}
    {case_stack_over_stack case_stack_over_stack.sch  1      row}
    {case_clocked_latch    case_clocked_latch.sch     1      row}
    {empty_row             empty_row.sch              1      row}
    {wide_device           wide_device.sch            1      row}
}
