* load on the rc output
cload out 0 1p
