library (ucx_typ) {
  cell (ucx_a) {
  }
}
