library (frlevel_empty) {
}
