# A key given twice with unequal values
min = 45
min = 20
