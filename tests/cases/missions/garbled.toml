[operating
process = "tt"
