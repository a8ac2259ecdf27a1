* a capacitor whose value is not a number
.subckt cell a vss
C0 a vss two
.ends cell
