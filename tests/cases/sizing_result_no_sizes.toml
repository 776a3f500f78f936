# a sizing result without its sizes
chosen = "stacked"
