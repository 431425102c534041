* lower leg of the divider, with its value from rbot
.subckt load top bottom
rbot top bottom {rbot}
.ends
