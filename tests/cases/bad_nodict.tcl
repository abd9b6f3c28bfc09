# test case (written by the project): a parameter file that returns no dict
list a b c
