| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential time gain over a ±200 mV input, on extracted transistors | 2.5 to 6 | 6.2 | ps/mV | ff_1v08_hot | 6.2 | 6.2 | missed on the extracted layout |
| delay linearity error over ±200 mV, on extracted transistors | at most 1.5 | 0.8 | % of span | ff_1v08_hot | 0.8 | 0.8 | met on the extracted layout |
