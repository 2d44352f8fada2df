"""Layout generators for hoatzin-sizer (SKY130, klayout.db)."""
