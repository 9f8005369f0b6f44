"""OTTRA lane model and benches"""
