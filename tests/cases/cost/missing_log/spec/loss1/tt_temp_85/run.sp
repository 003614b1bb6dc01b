loss1
