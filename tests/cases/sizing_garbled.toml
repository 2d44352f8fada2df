# deliberately garbled sizing file
[device.MN1
kind = "nfet"
w = 14.0
