# Loop logic

The logic runs on the reference clock.

## Ports

| port | width | direction | use |
|---|---|---|---|
| ref_clk | 1 | in | reference clock |
| lock, cal_fail | 1, 1 | out | status |

## Registers

| address | name | access | content |
|---|---|---|---|
| 0x0 | CONTROL | W | start |
