# Pass arrays of 10 um fingers at three sizes.
foreach n {4 16 64} {
    rostercells::passarray::build $n 10
}
