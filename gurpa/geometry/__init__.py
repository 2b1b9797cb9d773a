"""Drawing rules and routing shared by the GDS writers and the sizer's area model (pure Python)."""
