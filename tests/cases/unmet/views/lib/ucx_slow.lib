library (ucx_slow) {
  cell (ucx_other) {
  }
}
