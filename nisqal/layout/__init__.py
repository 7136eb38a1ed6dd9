from nisqal.layout.tcl import layout, tcl_lines, write_tcl

__all__ = ["layout", "tcl_lines", "write_tcl"]
