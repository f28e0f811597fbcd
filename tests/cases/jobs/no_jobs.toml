# a list with no job in it
