# datasheet test case: a README with a block diagram (test input of tests/test_datasheet.py)

## Block diagram

```
 ANODE ── input ── PB ── array ── C[k] ── gain ── T[k] ── encoder ── CODE[3:0]
```

## Use
