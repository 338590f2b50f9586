library (ep_weave_gdi__ff) {
  cell (ep_gdi_and2) {
  }
}
