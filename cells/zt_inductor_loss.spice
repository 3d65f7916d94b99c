* zantank inductor loss at 27 C, the specification's Q of 5.65 at 2.7 GHz
.param inductor_r = 6.125
