library (ep_weave__ff) {
  cell (ep_tspc_dff) {
  }
  cell ("ep_fill_1") {
  }
}
