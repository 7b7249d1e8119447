# Hold slack in the divider and the demultiplexers' phase counter

The divider is a two-flop Johnson counter on c2, and the demultiplexers shift their two phase bits
through two flops on the inverted c2. In both, one flop's output reaches the next flop of the same edge
through one gate at most, so its hold slack is only that flop's clock-to-output and the gate less the hold
time. The backend bench measured 14.6 ps from c2 to the divider's next-state inputs and 18.9 ps from the
inverted c2 to the second phase flop's input at ff_cold (schematic), where the TSPC flop holds for about
5 ps. Both missed the 20 ps of hold that the plan asks of every retiming edge.

Each next state of the divider and the first phase bit now pass through a four-stage SRAM-Vt delay cell
(cmos_delay) before the flop that takes them. The backend bench gives, at 4 GHz:

| corner | divider hold | divider setup | phase counter hold | phase counter setup |
|---|---|---|---|---|
| tt | 43.7 ps | 179.5 ps | 51.1 ps | 103.3 ps |
| ss_hot | 62.9 ps | 148.3 ps | 74.3 ps | 94.0 ps |
| ss_cold | 56.3 ps | 158.1 ps | 64.6 ps | 106.3 ps |
| ff_cold | 30.4 ps | 201.1 ps | 36.8 ps | 110.1 ps |

## clk1g load

The lane level expects clk1g to carry its 10 fF global estimate inside the divider, but the divider held
only its local wire loads, so every lane run so far drove clk1g into about 1 fF. The 10 fF estimate is now
in the divider. With it clk1g lags c2 by 40 to 44 ps at ff_cold and by 96 to 112 ps at ss_hot.

A delay cell in front of the demultiplexers' clk1g retiming flop was tried as well. It is not needed,
because clk1g alone keeps 35.6 ps of hold there at ff_cold, and at ss_hot it left that flop only 21 ps of
setup at 4 GHz, so it was removed.
