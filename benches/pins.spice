.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

* code pins, static levels at vdd through 1 kohm
.subckt codepin pin vdd on=0
edrive drive 0 vdd 0 {on}
rdrive drive pin 1k
.ends
