# Tester trim procedure
