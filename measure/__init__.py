"""huisarcal measures: code error with one fitted offset, DNL from a ramp histogram, SNDR of a coherent sine."""
